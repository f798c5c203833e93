# Converter benches stopped by their own clock

What failed: in the clean-clone CI run of 2026-12-21 (commit 3b48fce), the `wake` bench failed at slow
and fast because its power-down run stopped at the 20-minute limit that `benches/wake.py` gave each
ngspice run; the `trim` runs (40 minutes) and `adc` runs (55 minutes) were on course for the same end.
With eight converter runs side by side and the extracted array, a clock cycle took 42 to 62 s, so a
27-cycle wake run needed more than 20 minutes.

Cause: each command bench passed a wall-clock limit to `testbench.simulate`, sized from runs on a
quieter machine. A limit in seconds fails on a busier or smaller machine although nothing is wrong.

Fix: `testbench.simulate` sets no time limit; a run's length is set by its cycles, and the bench's own
`minutes` in `signoff/cieflax.toml` (90 for `adc`, 75 for `trim` and `wake`) ends a run that hangs.

# Slice bench: a sweep finer than its answer

What failed: the `slice` bench, 60 mismatch samples at each of three corners, took about 21 minutes
of one core in a CI run (README, Cost), the fourth-largest block bench, on a 2-core budget that CI does
not meet.

Cause: each sample swept the input from -30 to +30 mV in 0.05 mV steps (1201 points) to read one
zero crossing, which ngspice interpolates linearly between the two points around it.

Fix: -20 to +20 mV in 0.25 mV steps (161 points). The widest threshold of the 60 samples is 3.05 mV,
and the centre output is near linear within a few millivolts of its threshold, so the interpolated
crossing does not move. `signoff sim signoff/cieflax.toml slice --corner tt` (2026-12-21, the drawn
slice's LVS schematic, 60 samples):

| sweep | sigma | smallest and largest threshold | CPU time |
|---|---|---|---|
| -30..30 mV, 0.05 mV | 1.149972 mV | -2.8285 and +3.0479 mV | 214 s |
| -20..20 mV, 0.25 mV | 1.149971 mV | -2.8285 and +3.0479 mV | 78 s |

The gain at the threshold, printed beside it, moved by 1e-4 in the largest sample.

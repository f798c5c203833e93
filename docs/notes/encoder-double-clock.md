# Converter benches: the encoder clocked twice a cycle

What failed: in the clean-clone CI run of 651ac0a (2026-12-21) the `trim` bench stopped at every
corner with "transition 1 missing", and its codes, read two cycles after each sample as the pipeline
is built, climbed one ramp step (0.77 LSB) ahead of the input. Fitting the `adc` record at tt from
that run against its input put the tone 173.5 degrees late, exactly one sample at 31/64 of the clock.

Cause: since the encoder's inputs were bridged with an unknown band between 30 and 70 % of VDDD, the
encoder's clock crossed that band too. To the RTL a step from 0 to x and one from x to 1 are both
rising edges, so both flip-flop ranks moved twice a cycle and the output words came one cycle early.
A sine record only turns in phase, so SNDR did not show it; the end-region ramp of `trim` read every
transition one sample's step low, which is the -0.77 LSB between the trimmed offset that the tester
histogram predicted and the -0.835 LSB that the `trim` bench measured on 8007465
(`trim-offset-histogram.md`).

Fix: the co-simulation wrapper (`rtl/encoder_cosim.sv`) takes an unknown clock or reset as 0, so
the clock rises once a cycle, at 70 % of VDDD, and the thermometer bits keep the 30/70 % band that
shows an undecided latch. A first fix gave the clock and reset a bridge of their own at half VDDD with
no unknown band: a 14-cycle run at tt with steps of up to 50 LSB (signoff sim of a scratch bench,
2026-12-21) then read each level two cycles later, as built, and the `trim` bench met its rows at tt and
fast, but at slow ngspice stopped with the co-simulation's "time reversal" error at the output edges
(the Icarus side had run ahead of a rejected analog step), which no run with the single bridge has
shown. The `adc` bench now checks its record's phase against the input and stops when it is more than
45 degrees off, and prints `phase_error_deg`. `sampled_ramp` also held the sample before a large jump on
a 0.5 ns slope that the sampling edge caught 0.1 ns in; it now holds that level until 1 ns after the
edge and jumps within 50 ps.

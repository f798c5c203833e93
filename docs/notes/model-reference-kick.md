# Model: the ladder's kick, missing from the first track-and-hold block

What failed: the first model took its track-and-hold from a block with the preamp array (schematic,
wire loads, the extraction's hold-line couplings) fed by ideal reference sources. On the `adc` bench's
64-sample record at tt it agreed in SNDR by chance (36.72 against the transistors' 36.72 dB), but 29 of
its 64 codes differed from the transistors' by one, all in the same sense: the fitted amplitude of its
codes was 0.7 % below the input where the transistors' was 1.8 % below (scratch runs of the model's
blocks at tt on the working tree, 2026-12-22, schematic with the extracted array's couplings).

Cause: every cycle the units' gates and drains push charge into the ladder taps, as the held value
steps from one sample to the next and as the outputs split after the equalizer lets go; the strings
recover through their 25 ohm segments, but not completely by the time the latches fire. A block of the
array, bias, clock generator and the real ladder with the hold lines driven between +-0.3 V each cycle
held the centre tap 0.13 LSB above its static value after a rising step and 0.84 LSB below it after a
falling one; with the input standing at +-0.3 V the taps stood +-0.37 LSB off, in proportion to the
held value. The part in proportion to the held value is also present on a slow ramp, so the trim takes
it out; the part that follows the step is not, and it lowers the gain at 97 MHz.

Fix: the model's track-and-hold block runs the real ladder at the mid codes with the converter's
reference sources and their decoupling, and records every unit's RP - RN when the latches fire. The
model moves each reference by a v + b dv + c dv^2, v being the held value and dv its step from the
sample before, fitted over the block's samples (0.35 mV rms left at tt); the static thresholds that the
trim sees carry the a v part. With it, 6 of the 64 codes differ, the model's amplitude is 2.2 % below
the input against the transistors' 1.8 %, and the SNDRs are 36.90 and 36.72 dB.

# Trim: the histogram's offset and the converter's differ

What failed: the tester histogram of `make trim` (tt, mid codes, 546 samples, 2026-12-21) read an
untrimmed offset of +1.05 LSB and a full-scale error of -0.16 LSB, and the trim procedure chose TRIM_T =
39 and TRIM_B = 21, predicted to leave -0.01 and +0.04 LSB. The `trim` bench at tt on commit 8007465
then measured -0.835 LSB offset and -0.008 LSB full-scale error with those codes (row `offset_trimmed`,
limit 0.5).

Cause: two things at once. The `trim` bench read its codes one sample early, because the encoder was
clocked twice a cycle (`encoder-double-clock.md`); on its 0.77 LSB ramp steps that reads every
transition 0.77 LSB low, so the -0.835 LSB was -0.07 LSB. The histogram counts codes and does not
depend on which sample a code belongs to. The histogram was also taken on the circuit before the latch's
SR devices were widened, the equalizer was moved to the sampling path and the T/H's grounding switch
was resized, and before the converter benches went back to the array's schematic with its wire loads;
the clean-clone CI run of 651ac0a read, with its codes shifted back by one sample, -1.06 LSB offset and
+1.09 LSB full-scale error at tt on codes 39 and 21, so those changes moved the untrimmed full-scale
error by about +1 LSB.

Fix: the encoder's clock bridge, and the histogram taken again on the final circuit (`make trim`,
682 samples in 8 runs, 2026-12-21): untrimmed offset -0.001 LSB and full-scale error +0.955 LSB, codes
41 and 41, predicted to leave -0.001 and +0.038 LSB. The narrowest code now gets 10 hits (10 a LSB on
average). The `trim` bench figures with those codes are in the README.

# Trim: the histogram's offset and the converter's differ

What failed: the tester histogram of `make trim` (tt, mid codes, 546 samples, 2026-12-21) read an
untrimmed offset of +1.05 LSB and a full-scale error of -0.16 LSB, and the trim procedure chose TRIM_T =
39 and TRIM_B = 21, predicted to leave -0.01 and +0.04 LSB. The `trim` bench at tt on commit 8007465
then measured -0.835 LSB offset and -0.008 LSB full-scale error with those codes (row `offset_trimmed`,
limit 0.5, pending).

What is known: the codes moved the offset by about the predicted -1.06 LSB and the full-scale error by
about +0.2 LSB, so the step table and the procedure's sign are right; the untrimmed offset of the
measured circuit is near +0.2 LSB, not +1.05. Before this round's ladder change the same end-region
ramp read -0.009 LSB offset at the mid codes.

Not yet separated: the histogram ran on the circuit before the latch's SR devices were widened, the
equalizer was released from the sampling path's input gate and the T/H's grounding switch was resized,
and it reads the transitions from a slow ramp of 0.125 LSB steps, where the `trim` bench takes 0.77 LSB
steps over the two ends of the range. Either can move the offset.

Next: take the histogram again on the final circuit, and run the `trim` bench at the mid codes beside
it, so that the two methods are compared on one circuit.

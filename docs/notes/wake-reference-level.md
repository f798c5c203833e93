# Wake bench: a reference that dithers

What failed: in the clean-clone CI run of ef9cfdf (2026-12-21), the first with the encoder clocked
once a cycle, the `wake` bench stopped at tt and slow because its reference run was not steady over
its last four codes: [55, 56, 55, 56] at tt and [55, 56, 56, 56] at slow.

Cause: two things that the one-sample misreading had hidden. The input level, 0.75 of full scale (24.0
LSB), sits on transition 56 at tt after trim, so both runs dither between 55 and 56 there. And the
7-cycle reference gives five codes, of which the second still catches the input rising from the
operating point at zero, so the last four are not all settled.

Fix: the level is 20.4 LSB, halfway between transitions 52 and 53 at every corner by the trimmed
offset and full-scale figures of the `trim` bench (-0.009 LSB and -0.076, -0.483 and +0.171 LSB at tt,
slow and fast), and the reference runs 8 cycles (490.5 cycles in one CI run, against 500).

# Ladder: trim step too coarse near code 0

What failed: with 63 equal trim segments of 7.27 ohm above each string, one TRIM_T code moved the top
transition by 0.147 LSB between codes 0 and 1, against at most 0.125 LSB (R7), and by 0.095 LSB between
codes 62 and 63. The ladder bench measured only the step from code 32 to 33 (0.116 LSB), so the row
passed. Figures from the earlier ladder netlist at tt, op points at codes 0, 1, 31, 32, 33, 62 and 63 in
a scratch copy of its bench, 2026-12-21.

Cause: the end transition follows the string's conductance, so the move for one ohm of trim falls with
the square of the string's total resistance, which grows by about a quarter from code 0 to code 63.

Fix: the trim segments are graded (about 5.6 to 8.5 ohm, `trim_widths()` in `tools/netlists.py`) so that
the conductance, and with it the end transition, is linear in the code. The segments keep the string's
length and change width, so the head resistance holds the same share as in the string. The bench now
sweeps all 64 codes of each end at every corner: steps of 0.1097 to 0.1101 LSB at tt, 0.1098 to 0.1101
LSB at slow and 0.1097 to 0.1102 LSB at fast, range +3.52 and -3.40 LSB at all three. When the trim was
first graded from zero at code 0, the path at code 32 fell from 258 to 221 ohm and the LSB rose to 12.73
mV at the bench's references; a fixed 34 ohm segment below tap 0 brings the path back to 257 ohm and the
LSB to 12.51 mV.

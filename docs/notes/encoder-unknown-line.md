# Encoder: an undecided latch line read as code 0 in simulation

What failed: `tests/test_replay.py` holds a latch line at half VDDD at the thermometer's transition
(lines 1-12 high, line 13 undecided, the rest low) and expects the output word to be undecided, as
the comment of the converter's netlist says it is. The encoder RTL gave code 0.

Cause: the Gray ROM was written as `if (hot[k]) gray = gray | code(k)`. With line 13 unknown, the
one-hot lines 12 and 13 are both x, and a Verilog `if` on x takes the else branch, so neither code
was ORed in and the ROM read 0. Gates built from the RTL give 12 or 13; only the simulation drops
the line, and with it a metastable latch would have shown as a full-scale sparkle instead of an
undecided code. The co-simulated encoder of the earlier converter benches used the same RTL.

Fix: each hot line ORs its code in through an AND (`{6{hot[k]}} & code(k)`), the same logic for
synthesis, so an unknown hot line gives an unknown word, which the converter benches stop on. An
unknown line inside the ones or zeros is still out-voted by the majority correction
(`test_an_undecided_line_inside_the_ones_is_masked`).

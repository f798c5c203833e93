# Ladder: tap trees too large

What failed: the binary tap trees had 126 PMOS switches of 720/0.13 um in each string, six in every
path: 181440 um of width and a gate capacitance (the sum of the switches' cgg at the mid-code operating
point) of 66.6 pF at tt. Their gate charge caused the 142 ns wake-up failure (`ladder-wake-gates.md`).
The generator's `mos()` also gave a 72-finger device the junction perimeter of one finger and twice
its drain area. Figures from the earlier ladder netlist at tt in a scratch op deck, 2026-12-21.

Cause: a series path of six switches needs each switch six times wider than a single switch of the
same resistance, and the tree has twice as many switches as taps.

Fix: a two-level selection. Tap c passes fine switch c mod 8 (160/0.13 um) to its group's node, and
coarse switch c div 8 (480/0.13 um) joins that node to VREFP; each set of eight gate lines comes from
a 4-input NAND on VDDA with PD_B, so power-down holds every gate at VDDA. A one-hot decoder would need
half the width but 64 gates a string in every converter run. The switches now total 28160 um and
5.57 pF of cgg at tt (5.07 pF at slow, 6.34 pF at fast), 6.4 and 12 times less. `mos()` now gives
junction areas and perimeters per finger as the kit's pre-layout rule does (inner diffusions shared,
the source takes both ends of an even finger count).

The selected path, from the bench's ideal VREFP source to the string's top over the string, is 4.253,
15.271 and 28.379 % at codes 0, 32 and 63 at tt; slow moves it by +0.013, +0.008 and +0.008 % and fast
by -0.070, -0.066 and -0.062 %, within the 0.25 % of R3. The bench reads each string's current from
the voltage across its top segment and that segment's resistance, no longer from the mean of the two.
The wake and pd benches were not run on this netlist.

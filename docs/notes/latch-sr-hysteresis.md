# latch: NAND SR latch on the StrongARM outputs remembers the last decision

What failed: with the NAND SR latch driven straight from ON and OP, the threshold moved by
+-2.8 mV with the held state (tt, single decisions from both states by successive approximation).
The bench's alternating +1 mV / -1 mV decisions still came out right, because the shift helps a
change of state; repeated decisions of one sign would not.

Cause: each NAND input PMOS has its drain on Q or QB. When ON and OP fall through VDDD - |Vtp|, the
PMOS whose drain is low forms its channel in saturation (about 2/3 of W.L.Cox on the gate), the one
whose drain is high in triode (all of it), so the two StrongARM outputs carry different loads set
by the held state. Stacking the inputs on the grounded NMOS removed only the NMOS part. A dummy PMOS
(gate on ON, source and drain on QB, a third of the width) cancelled it at tt but left +-1.1 mV at
fast and -0.8 mV at slow.

Fix: two inverters, skewed high (PMOS 1.2u, NMOS 0.3u) so they switch early in the fall, drive a
NOR SR latch (8 MOS). Both inverter outputs sit low through every reset, so ON and OP see the same
load whatever is held; the shift is now below the 0.04 mV search step at every corner. It costs four
MOS (21 a latch) and, at slow, about 40 ps.

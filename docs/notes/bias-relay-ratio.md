# bias: the relay mirror's ratio moves with the corner

What is off: the tail current is 47, 38 and 53 times the core current at tt, slow and fast, where
the plan has one fixed ratio; gm x R_L of an input pair comes out 9.4 (tt), 8.4 (slow), 9.6 (fast),
so slow sits 10 % below tt.

Cause: channel-length modulation in the 1u relay mirror: its diode sits at about 0.36 V and its
output at VDDA minus a PMOS Vsg, 0.56-0.90 V over the corners. The driver diode (at VBN) against
the tails (drains at 0.28-0.41 V) adds a smaller, opposite error.

Fix, not yet made: longer relay devices, or a cascode that holds the relay output near the diode
voltage; either slows the relay's restart after power-down unless its gate is precharged.

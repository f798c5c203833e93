# th: bottom plate below VSSA and a slow start of tracking

What failed: with the bottom plate released by the same edge that turns the top switch on, the
bottom plates fell to -0.33 V at track start (tt), and the pass node with them, so the pull-up
PMOS of the pass node saw 1.51 V drain to source (1.6 V expected at fast). At slow, the gate
started to rise 160 ps after PHI_TRK and tracking began near 350 ps after it, so a full-scale
step missed 1.25 mV at 1.65 ns by 8.7 mV with a lumped 3 pF load. The gate discharge cascode saw
1.49 V drain to source while it pulled the gate down.

Cause: the gate charge (about 0.3 pF times 1 V in 50 ps) is drawn from the boost capacitor, whose
bottom plate is held only by its grounding switch until the bottom switch conducts; at high inputs
the bottom NMOS has almost no gate drive before the plate rises. The enable path was three gates
long at slow. In the cascode, the source node falls faster than the gate.

Fix: the bottom plate stays grounded by a 12u switch until enable_b falls, three gates after
PHI_TRK (worst dip -0.07 V); a PMOS driven by enable_b helps the bottom plate up at high inputs;
PHI_TRK drives the pass pull-down directly (in series with a PD_B device); the main switch is 112u
and its top PMOS 24u. The cascode is 32u against a 16u pull-down and rests at VDDA in track. The
worst gate-source, gate-drain or drain-source pair is now 1.46 V (fast, bottom plate against
enable_b at track start). Settling at
slow with the lumped load is 1.70 ns, still 50 ps over, because the 25 ohm source and about 5.5 pF
(hold capacitor at wcs plus load) leave little room for the 0.25 ns start.

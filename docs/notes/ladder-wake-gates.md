# Ladder: strings slow to turn on after power-down

What failed: after power-down release the codes stayed at full scale for about 15 cycles and then
crept down to their settled value, so `wake.settle_ns` was 142.5 ns at tt against 100 ns.

Cause: once the strings were made five times lower in resistance, the tap-tree switches grew to
720/0.13 um, and each gate line of bit 0 drives 32 of them, about 27 pF. The minimum-size NAND gates
that drive the lines took about 0.6 us to pull them down, so the string currents, and with them the
references, ramped up long after release.

Fix: the NAND gates and the code-bit inverters are sized by the number of switches that each line
drives (64/0.13 um for bit 0 down to 2/0.13 um for bit 5), and the power-down inverter is 32/16 um.
The wake bench then gives 47.5 ns at tt and at fast. A second change came from the slow corner, where
the reference run that never enters power-down found no operating point with the input already at
+3/4 of full scale; both wake runs now start at zero input and reach the level 2 ns later, before
the first sample.

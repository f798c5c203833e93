# th: PD_B kicked above VDDA at track start

What failed: with every device's terminal pairs in the stress check, the T/H bench gave 1.52 V at fast
(row `th_stress`, limit 1.5 V). The pair was PD_B to VSSA, across the drain and source of the power-down
inverter's NMOS, at the first track start (3.17 ns).

Cause: PD_B is static while the converter runs, but it is the gate of both pass-node switches XMPS
(6u each), whose source and drain follow the bottom plates up at track start. Their gate capacitance
lifts PD_B, and the inverter's 1u PMOS pulls it back too slowly.

Fix: the PD inverter's PMOS is 4u. On the scratch bench at fast (3 pF lumped load), PD_B now peaks at
1.40 V, with input charge and settling unchanged.

# th bench: the array biased by its own blocks, at every corner

What failed: the T/H bench held VBN and VBP on fixed sources, fed VDDP from the supply and gave each
reference tap its own 1 kohm source, so the array was biased right only at tt and the reference kick
was absent. Its rows ran at tt only, and its clock came from VDDD although clkgen now drives PHI_TRK
from VDDA.

Fix: the bench loads the T/H with the preamp array on the bias block (5 uA into IBIAS) and the
generated ladder (0.952 V and 0.428 V through 10 ohm, trim codes 32), and drives the inputs about the
ladder's VCMO. PHI_TRK comes from a NAND stage and a 12u/20u inverter on a VDDA-level supply and EQB
from one inverter after it, as in clkgen. Each hold line carries 690 fF of wiring extracted from the
drawn array (570 fF beside the 120 fF in the array's netlist). HD3 comes from a coherent record of 64
held samples at 31/64 fs without any symmetry assumption, and the input charge at track start is
printed from the second track, with the inputs held at the extremes since the start.

Two problems met on the way. A parameter named like the node (`vcmo`) was substituted into the
B-sources' `v(vcmo)`, so the input sources read a constant and the operating point failed with a
singular matrix at `vcmo`; the parameter is now `start_common` and serves only the `.ic`. The ladder
(401 MOS, 297 rppd) about doubles the circuit, and with the 343 ns the 64-sample record needs, the
first run at tt and slow did not finish within 20 minutes. At tt, 25 ns took 143 s with reltol 1e-4
and 100 s with reltol 1e-3 (gear in both), and the held values moved by at most 0.14 mV, so the bench
runs at reltol 1e-3. A 200 ps print step instead moved them by up to 0.22 mV for a smaller saving.

With those settings one corner takes about 18-20 minutes alone on this machine (tt, slow and fast
each, final design), so the bench sets a time-out (`minutes = 60` in `signoff/cieflax.toml` now) to leave room for CI's parallel runs.

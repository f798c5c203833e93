# Power-down bench: microamps under 1 nH and 700 pF

What failed: with the package's 1 nH on every supply and ground pin and the enlarged decoupling banks
(`supply-package-droop.md`), the power-down current read from the supply sources wandered from window
to window: VDDD gave -4.3, +16.0 and +1.6 uA over 10-20, 20-30 and 30-40 ns of one run at tt and 85 C,
while VDDA held at -2.7 uA (scratch copy of the `pd` deck, gear, reltol 1e-3). At reltol 1e-5 and at
trap with reltol 1e-4 the transient stopped with "timestep too small" at the package's ground-return
node.

Cause: the banks store about 0.8 nC; ngspice's charge tolerance is relative to a capacitor's charge,
so at reltol 1e-3 each step may misplace a fraction of a picocoulomb, which over 10 ns is microamps.
The clock's edges at CLK keep the supply network ringing through the input gates.

Fix: the power-down current is a dc figure, so the `pd` deck keeps the package's resistance and
separate returns but not its inductance (`package_dc` in `benches/package.sp`). With 1 pH in place of
the 1 nH the same scratch run read VDDD at -0.119 and -0.124 uA and VDDA at -2.513 and -2.516 uA over
10-15 and 15-20 ns; on the schematic array that 1 pH then stopped the run at 1.5 ns with "timestep too
small", so the deck now has no inductor at all (10.74 uA at tt, `signoff sim ... pd --corner tt`). The converting benches keep the
full package. The deck also counts each source's delivered current once, so the VCMO hold divider's
current, delivered by VREFP and sunk by VREFN, is no longer counted twice.

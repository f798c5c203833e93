# Supply droop behind the package

With every supply and ground pin behind 1 nH and 0.1 ohm of bond wire and lead (`benches/package.sp`) and
the encoder's planned 4.2 pC a cycle drawn from VDDD just after each rising edge, the converter's VDDD
fell 304 mV below its board supply and VDDA 22 mV, on a seven-cycle run of the whole converter at tt
(schematic, a scratch copy of the `adc` deck, not kept). The 3.75 pF of VDDD decoupling could not carry
the latches' reset, the clock drivers and the encoder at the rising edge, and the 7.35 pF on VDDA rang
with the wire near 2 GHz, which also slowed the simulation by about a quarter.

The sampling edge shared that VDDD: PHI_TRK fell through three VDDD gates while CLKL and CLKD switched.

Fix:
- The sampling path moved to VDDA (`cir/clkgen.sp`): its own input gate on CLK and the level-shifted
  PD, then the AND with the delayed track release, then the PHI_TRK driver and the equalizer driver.
  Only the release of the track phase (ADEL) still comes from VDDD, and its level does not time the sample.
- Decoupling sized from the charge a cycle: VDDD gets 200 pF of cap_cmim plus 200 pF through about
  1 ohm of rppd, VDDA 150 pF plus 150 pF through about 1 ohm. The damped half brings the bank's
  resonance with the wire (about 300 MHz) near critical damping, so the supply settles within a cycle.
  A lumped trial of the network alone (1 nH, 0.1 ohm, 40 mA and 10 mA triangles at 200 MHz) gave 23 mV
  of droop with 200 pF undamped and 18 mV with the damped pair.
- The same seven-cycle run then gave 16.4 mV of VDDD droop and 8.2 mV of VDDA droop. The `adc` bench
  prints both (`droop_vddd_mv`, `droop_vdda_mv`) at every corner.

The banks are cap_cmim, which sits above the circuits, rather than MOS capacitors, whose gate leakage
over some 0.03 mm2 would count against the power-down current.

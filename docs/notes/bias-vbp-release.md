# bias: VBP recovers slowly after power-down release

What failed: after PD release the array current stays more than 1 % from its final value for about
90 ns at tt (`recovery_ns` in `benches/bias.sp`), against 20 ns.

Cause: VBP collapses with VDDP in power-down. When the header closes, VDDP rises in about 1 ns and
drags VBP up with it through the gate-source capacitance of the array's 130 PMOS sources (coupling
about 0.9), so the sources are off. Only the 200 uA VBP sink then pulls VBP down, and the node
carries about 42 pF: the sources in `cir/preamp.sp` are 20u/2u (40 um2 each), not the 8u/1u that the
bias plan assumed (about 9 pF). Small-signal, the diode's time constant is C/gm = 42 pF / 1.5 mS,
about 28 ns; large-signal it is a 0.5 V slew at 200 uA. While VBP moves, its displacement current
flows through VDDP and is counted in the array current; while the sources are off the outputs sag
to about 0.15 V and push the input pairs and tails toward triode.

Tried: holding VBP at VSSA until VDDP is up, so the diode pulls it up from below (its large-signal
current is several mA). The final approach is still the 28 ns small-signal time constant, and the
array current was no better.

Fix, in order of preference:
- array PMOS sources of about 8 um2 (8u/1u at 25 uA), as planned: VBP then has about 9 pF and,
  with the same 200 uA diode, a time constant near 6 ns;
- or a wake-up boost in the bias: a second diode and sink at the same densities (so VBP does not
  move when they drop out), switched on by a one-shot for about 30 ns after release;
- more diode current costs about 1.2 mW for a 4 ns time constant with the present sources.

Status: the array's PMOS sources are now 8u/1u, and the VBP diode was resized to match (eight 8u/1u
fingers). The array current is then within 1 % of its final value 40 ns after release at tt (bench
`bias`), still against the 20 ns budget; the row `bias_recovery` stays pending. The core mirror line's
dip at release is the next limit.

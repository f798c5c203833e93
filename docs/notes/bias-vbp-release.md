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

## The core mirror line at release (2026-12-21)

Waveforms of the bias bench at tt (a probe copy of its deck, the landed circuit): at release FEED, the
relay mirror's drain, falls from 1.2 to 0.59 V and MIRROR dips from 0.765 to 0.743 V; the 0.85 uA
core restores it over some 40 ns, and VBN, fed from MIRROR through the hold and relay mirrors, stays
about 4 mV high meanwhile. VBP's own excess (0.28 V at 22 ns) is gone by 50 ns.

Attempts (bias bench, `signoff sim signoff/cieflax.toml bias` on copies of the circuit; recovery to
1 % of the final array current, against 20 ns; the landed circuit gives 40.9, 45.1 and 38.5 ns at
tt, slow and fast):

| attempt | change | tt | slow | fast |
|---|---|---|---|---|
| 1 | 0.34 pF MIM from MIRROR to VDDA (hold the line) | 76.8 ns | | |
| 2 | 1.35 pF MIM from MIRROR to VDDA | 98.3 ns | | |
| 3 | half-size dummy switch on MIRROR against the DRIVE hold switch's charge | 41.7 ns | | |
| 4 | no DRIVE hold switch | 42.0 ns | | |
| 5 | 1.5, 2.5 or 3.5 pF MIM from VBP to SLEEP (SLEEP falls as VDDP rises) | 40.8, 40.9, 40.9 ns | | |
| 6 | MIM from MIRROR to ACTIVE, 1.15, 1.3, 1.4, 1.5, 2 or 2.8 um a side | 29.9, 14.6, 23.5, 31.2, 46.5, 60.4 ns | 33.5 (1.3 um), 38.2 (1.4 um) | 26.8 (1.3 um), 19.5 (1.4 um) |
| 7 | PMOS 2/0.13 um, gate MIRROR, source and drain on ACTIVE | 32.7 ns | 31.4 ns | 31.9 ns |
| 8 | PMOS 3/0.13 um, the same | 14.1 ns | 31.7 ns | 19.6 ns |

Holding MIRROR with capacitance slows its recovery (attempts 1, 2); the DRIVE hold and VBP are not the
limit (3, 4, 5). Returning the relay's charge at release works where it matches: a fixed MIM matches at
one corner only (6: slow wants less, fast more), since the charge it cancels is a MOS overlap's.
Attempt 8 is adopted (`cir/bias.sp`, XPC): the row is met at tt and fast in these runs and missed
at slow by 31.7 ns against 45.1 before; at slow the array current leaves the band above until 32 ns and then falls below it until
52 ns: there the PMOS returns more charge than the relay took. `bias_recovery` stays pending at slow.

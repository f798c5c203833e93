# Latch bench at the crossing slow_cold_high: no figure

What failed: `make crossings` ran the latch bench (`benches/latch.sp`, the extracted slice with the
bias block, clkgen and seven latches) at slow_cold_high (ss MOS at -40 C and 1.32 V, passives wcs).
Its first analysis (the centre preamp's threshold and gain, a dc sweep) converged; the operating
point of the first transient, which starts every latch from its `.ic` state, did not: dynamic and
true gmin stepping and source stepping failed, and ngspice reported trouble at node `ibias`. The bench
printed no latch figure.

Tried on that deck (ngspice directly, outside the bench): KLU in place of the default solver; itl1
1000 with 100 gmin and 100 source steps; a 10 Gohm shunt in place of 1 Tohm; `noopiter`. Each failed
in the same operating point. With `.nodeset` in place of `.ic` the operating point converged, but only
15 of the centre latch's 18 decisions flipped, so the bench stopped on its own check.

What it means: at the highest supply and the coldest temperature in the slow process the latch, its
SR stage or the clock path does not reach the state the bench sets up, and the 15-of-18 run says that
some decisions did not happen or did not reset. The cause was not traced (the operating point's
trouble node is the bias input, but the bias bench alone runs at this crossing). The crossing is
listed in `docs/review.md`; it is not a row of the sign-off, whose corners do not include it.

# clkgen: tracking window at slow

What failed: the delay from CLK falling to PHI_TRK rising is 540 ps at tt (within 0.3-0.6 ns) but
933 ps at slow, so with CLK high 55 % of the period the track-and-hold tracks for 1.48 ns at slow
against 1.65 ns (1.73 ns at 50 % duty; 1.82 ns at tt and 1.97 ns at fast at 55 %).

Cause: the latch needs 617 ps at slow to decide 1 mV after CLKL rises, and CLKL rises 263 ps after
CLK falls, so tracking cannot start before about 880 ps at slow; the delay line is a weak inverter
loading a 5.5u x 5.5u cap_cmim, a gate delay, so that it grows with the latch at slow.

Fix: none within this latch; the delay was set for the latch, not for the tracking window. A faster
latch at slow, or a faster CLKL path, would give the time back.

## Attempts in clkgen, 2026-12-21

Runs: `signoff sim signoff/cieflax.toml clkgen --corner X` and `... latch --corner X` (schematic
clkgen, bias and latch; the latch bench on the extracted seven-unit slice), at tt, slow and fast.
Window, commit, settle, decision, kick, cm and power are the latch bench's `track_window_ps`,
`commit_margin_ps`, `preamp_settle_ps`, `decision_ps`, `kick_input_mv`, `cm_recovery_mv` and
`power_63_uw`; delay and CLKL are the clkgen bench's `trk_rise_ps` and `clkl_delay_ps`. `correct`
was 1 in every run listed with figures. Figures are tt / slow / fast.

| circuit | delay (ps) | CLKL (ps) | window (ps) | commit (ps) | settle (ps) | decision (ps) | kick (mV) | cm (mV) | latch power (uW) | clkgen power (uW) |
|---|---|---|---|---|---|---|---|---|---|---|
| as committed | 527 / 915 / 354 | 159 / 242 / 115 | 1723 / 1335 / 1897 | -59 / -38 / -103 | 2284 / 2299 / 2279 | 291 / 576 / 185 | 0.31 / 0.15 / 0.19 | 46.7 / 43.6 / 51.5 | 1524 / 1064 / 2170 | 619 / 526 / 724 |
| 1: CLKL from its own inverter on CLK, then a nand with not PD (16u/6u, 32u stack, 24u) and a 160u pmos driver; delay line unchanged | 483 / 845 / 324 | 116 / 173 / 86 | 1767 / 1405 / 1926 | -60 / -19 / -104 | 2243 / 2235 / 2250 | 286 / 551 / 182 | 0.27 / 0.14 / 0.17 | 45.2 / 41.6 / 50.2 | 1528 / 1065 / 2177 | 676 / 571 / 801 |
| 2: delay line as rppd 1u x 11.5u into the cap_cmim, driven by two inverters from CLK, ADEL inverter 3u/6u, TN's nmos 12u; CLKL as committed | 392 / 596 / 290 | 158 / 240 / 114 | 1858 / 1655 / 1960 | -200 / -359 / -169 | 2280 / 2293 / 2276 | 292 / 578 / 185 | 0.32 / 0.25 / 0.21 | 47.1 / 43.2 / 51.7 | 1520 / 1062 / 2165 | 643 / 544 / 761 |
| 3: 1 and 2 together, the rc driven from 1's CLK inverter | 393 / 599 / 291 | 120 / 179 / 89 | 1857 / 1652 / 1960 | -158 / -278 / -141 | 2243 / 2236 / 2250 | 287 / 554 / 182 | 0.31 / 0.16 / 0.20 | 45.6 / 41.4 / 50.5 | 1525 / 1064 / 2175 | 699 / 588 / 837 |

While sizing 1 (latch bench at slow only): a 240u driver (CLKL 148 ps) with EQB's pmos at 48u and
A_S's nmos at 20u (EQB released 85 ps after CLK rises instead of 165 ps, to give back the preamp
settling) stopped the bench: the secant's hold did not give 1 mV +-10 % (evaluation 1 read -1.11,
-0.28 and -0.60 mV in the three passes). The 160u driver with the same EQB stopped it the same way;
with a faster CLKL fall as well (12u/48u/100u), 16 of the 18 decisions flipped. Attempt 1 keeps
EQB as committed.

Why none meets: attempt 1 gives the latch 69 ps at slow and improves the commit margin there by 19 ps,
but the preamps then settle 2235-2250 ps, under 2250, because EQB is released a fixed gate delay
after CLK rises and CLKL now comes sooner; the window at slow stays 1405 ps. Attempt 2 holds the
delay to 392-596 ps and gives the window at every corner, but at fast the delay is 290 ps, under
300 (the clkgen bench deck run with 2 and 12 squares of rppd: the rc part moves 1.75x from fast
to slow, 193 against 110 ps, and the gates 2.2x, so no length gives 300-600 ps at both ends), and it tracks 200-360 ps before the centre latch has settled. Attempt 3 adds 1's faster CLKL
and so loses the preamp settling too.

The slow corner leaves no room for any clock generator with this latch: with both phases 2.25 ns,
the preamps need CLKL no sooner than EQB's delay after CLK falls (165-173 ps at slow), and the latch
settles a 1 mV decision about 730 ps after CLKL at slow (as committed: PHI_TRK 943 ps after CLK
falls, commit margin -38 ps). Tracking that waits for the latch then starts at least 900 ps after
CLK falls, so the window is at most 2250 - 900 = 1350 ps at slow; 1650 ps needs the latch to settle
within about 430 ps of CLKL at slow (latch-decision-time.md).

Not tried: a replica latch or a done detector releasing PHI_TRK; by the budget above it would track
the latch (commit margin near zero) and give a window near 1350 ps at slow, not 1650.

Adopted: none; cir/clkgen.sp is unchanged. The best window at slow was attempt 2's 1655 ps, with the
delay 10 ps under its 300 ps bound at fast and the commit margin at -359 ps at slow.

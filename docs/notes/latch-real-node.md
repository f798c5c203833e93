# latch: decision and commit at the preamp's output node

What failed: benched on the extracted seven-unit slice with the bias block, the real clkgen and a
latch on every output (`benches/latch.sp`), the latch misses most of its rows. The first cut gave
these figures (both clock phases at their 2.25 ns minimum, 1 mV at the latch input interpolated
from two transients):

| figure | tt | slow | fast | bound |
|---|---|---|---|---|
| decision, ps | 314 | 567 | 155 | <= 200 |
| commit margin to PHI_TRK, ps | -130 | -135 | -127 | >= 0 |
| track window, ps | 1722 | 1334 | 1896 | >= 1650 |
| preamp settle from EQB release, ps | 2134 | 2063 | 2178 | >= 2250 |
| differential kick at the preamp input, mV | 0.36 | 0.13 | 0.10 | <= 1.25 |
| common mode at CLK rising less rest, mV | 47 | 44 | 52 | <= 20 |
| 63 latches, uW | 1389 | 956 | 1998 | <= 1500 |

The tt decision of the first cut is from Q alone (430 ps) in its first run; 314 ps is the first
of Q and QB after the first attempt below, which changed only the SR latch.

Causes:
- The preamp output rests at 0.90 V (tt), not the 1.0 V of the old bench, and its resistive load
  recovers slowly, so the input pair has less overdrive and the decision is slower.
- The preamp output does not settle within the hold: with the equalizer released from balance,
  the centre output reaches 66 % of its dc value at tt, and the previous decision's reset kick
  leaves up to 0.6 mV at the latch input. The bench therefore rescales each hold from a first
  transient and interpolates the decision to exactly 1 mV on the regeneration's log law.
- Q or QB, whichever rises, comes through two series 1u PMOS in the NOR latch: the SR output
  settled about 200 ps after the first edge, later than PHI_TRK at every corner.
- EQB rises four gates after CLK (through PHI_TRK), CLKL three gates after CLK falls, so the
  preamps settle for less than the CLK high time at every corner.
- Each evaluation pulls the latch inputs' common mode down by about 130 mV (input pair channel
  charge), and the reset raises it by about 70 mV; with 20 kohm loads on about 100 fF the common mode
  recovers with a time constant near 1.5 ns, so it is 44-52 mV off at CLK rising.

Attempts:
1. NOR latch PMOS 1u to 2.5u: commit margin -64 ps at tt, -94 ps at slow; decision 314 ps at tt
   and 635 ps at slow (the larger gates load SN and SP); power 1474 uW at tt, 1021 uW at slow.
2. NOR latch set and reset NMOS 0.5u to 1.5u (the falling output must fall before the other rises;
   the latch alone at slow gained 75 ps), and EQB = nand(A_S, PHI_TRK) in place of an inverter on
   PHI_TRK, so the equalizer is released two gates after CLK rises and still closes one gate after
   PHI_TRK rises. Figures (`signoff sim ... latch`, schematic latch, bias and clkgen, slice
   extracted):

   | figure | tt | slow | fast |
   |---|---|---|---|
   | decision, ps | 290.7 | 577.1 | 184.6 |
   | commit margin, ps | -59.1 | -38.3 | -102.9 |
   | track window, ps | 1722.6 | 1335.2 | 1896.6 |
   | preamp settle, ps | 2284.3 | 2299.4 | 2279.4 |
   | kick at the preamp input, mV | 0.31 | 0.15 | 0.19 |
   | common mode at CLK rising, mV | 46.7 | 43.7 | 51.5 |
   | 63 latches, uW | 1524 | 1063 | 2170 |

   The preamp settle row is met at every corner. The first slow run stopped in the operating point
   (floating nodes between the off NMOS of the clkgen nands, with the hold at +0.4 V); the deck now
   gives every node a 1 Tohm shunt. The tt and fast figures above come from runs before the shunt
   was added; `benches/clkgen.sp` was not rerun after this change.
3. CLKL from one NOR at the pin (CLK and PD, 40u NMOS, two 160u PMOS in series, PD outermost) in
   place of NOR, inverter and inverter, tried on the latch alone (the 20 kohm deck above, not the
   slice bench) against attempt 2: CLKL 107 ps after CLK falls at slow in place of 250 ps (87 and
   77 ps at tt and fast in place of 178 and 140), commit margin 70 ps better at slow, 50 ps at tt,
   42 ps at fast, but preamp settle 2158 / 2191 / 2210 ps at slow / tt / fast, because EQB, two
   gates after CLK rising, is then released later than CLKL rises. Not adopted: it trades a met
   row for one still unmet at tt and fast (about -8 and -61 ps expected on the slice bench).

The circuits keep attempt 2. Still unmet: decision at tt and slow (290.7 and 577.1 ps against 200),
commit margin at every corner (best -38.3 ps at slow, -59.1 at tt, -102.9 at fast), track window at
slow (1335.2 ps against 1650), common mode at CLK rising at every corner (43.7-51.5 mV against 20),
power at tt and fast (1524 and 2170 uW against 1500), offset sigma at every corner.

The preamp settle bound (2250 ps, the whole CLK high time at 45 % duty) is kept, but it is not derived
from the preamp: what the hold needs is the preamp output within a fraction of an LSB of its final
value at CLKL rising, which depends on the preamp's time constant. Because EQB needs two gates after
CLK rising and CLKL one gate after CLK falling at best, the bound forbids the earliest CLKL.

Bench defect, fixed: the `correct` figure printed 0 although the logged states of Q3 were right.
The rescale assumed the latch input to be proportional to the hold, but it is d = a + b * hold with
a residue a of about 1.2 mV from the last decision, so pass 1 met 1.6 mV where 1 mV was asked, the
log-law interpolation extrapolated (fraction 3.3) and the range check inside `correct` cleared it.
The pass loop now runs three transients: 1 and 0.5 of the dc-referred hold, then the secant's hold,
which lands on 1.000 mV because d is linear in the hold up to the start of evaluation. A pass 2
landing outside 1 mV +-10 %, a missing clock or output edge, or a centre latch that flips fewer than
18 times stops the deck with an error, and `correct` checks the decisions only.

Hand check at tt (first-cut latch and clkgen, pass 2 written to a raw file and read by interpolation
between time points, independent of `meas`):

| evaluation | input, mV | CLKL at half, ns | first of Q, QB at half, ns | decision, ps | last settled, ns | PHI_TRK at half, ns | margin, ps |
|---|---|---|---|---|---|---|---|
| 2 | -1.000 | 6.9279 | 7.2414 | 313.5 | 7.3533 | 7.3063 | -47.0 |
| 3 | +1.000 | 11.4279 | 11.7196 | 291.7 | 11.8682 | 11.8063 | -61.9 |
| 5 | +1.000 | 20.4279 | 20.7200 | 292.1 | 20.8700 | 20.8063 | -63.7 |
| 6 | -1.000 | 24.9279 | 25.2411 | 313.2 | 25.3528 | 25.3063 | -46.5 |

The deck printed 313.54 ps and -63.72 ps, the worst rows of this table, and `correct = 1`.

Offset, `benches/latch_offset.sp` with 8 fixed-seed samples (first-cut latch and clkgen at tt and
slow; at fast with the latch and clkgen of attempt 2 below, whose changes act after the decision):

| corner | samples at the latch input, mV | mean, mV | sigma, mV |
|---|---|---|---|
| tt | -8.10 -5.57 -5.57 7.14 3.46 4.70 5.84 -4.93 | -0.38 | 6.21 |
| slow | -7.20 -3.57 -4.28 3.55 0.17 7.06 1.91 -5.68 | -1.01 | 4.97 |
| fast | 2.98 4.57 1.68 -5.39 -8.14 -2.49 -2.99 -4.49 | -1.78 | 4.44 |

The means lie within about one standard error (sigma over the square root of 8, 1.6-2.2 mV) of zero, so no
systematic offset shows: the common sign of the first two samples was chance. The sigma misses the
4 mV bound at every corner measured. The input pair (12/0.2 um) gives about 3.6 mV alone; the cross
pairs (2.4/0.3 um NMOS, 1.2/0.13 um PMOS) add the rest, since at 1 mV the regeneration starts
before the input pair has built much imbalance.

Why the latch is slow at slow: with both cross pairs in the loop, ON and OP fall together to about
0.46 V (VDDD 1.08 V, -40 C), where the NMOS cross pair is at its threshold and the PMOS cross pair
barely on, and stay there for about 350 ps before they separate (a latch alone, driven through
20 kohm at 0.87 V common mode, waveform read at 50 ps steps). The input common mode hardly matters
(0.75 to 0.90 V move the decision by 20 ps). A 0.13 um cross NMOS (higher threshold) lost the 1 mV
decision; 0.5 and 0.8 um cross NMOS and 0.3 um cross PMOS were slower; a tail of 8 um gained 20 ps.

Open: the commit margin and the track window at slow pull in opposite directions. With CLKL 250 ps
after CLK falls at slow and PHI_TRK no later than 600 ps after it (for 1.65 ns of tracking), the
latch has about 350 ps to decide 1 mV and settle its SR output at slow, against about 690 ps in
attempt 2 (PHI_TRK rises 943 ps after CLK falls). Meeting both needs a latch about twice as fast at
slow, which the sizes tried here do not give: the stall of ON and OP near 0.46 V is the part to
remove (a regeneration that does not need both cross pairs on at once at 1.08 V).

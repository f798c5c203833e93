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

Bench defects still open: the `correct` figure prints 0 although the logged states of Q3 are right
in every evaluation of both transients, and the two transients' decision figures have not been
checked against a hand interpolation; the figures above are from `signoff sim ... latch` at each
corner on the schematic of latch, bias and clkgen with the slice extracted.

Offset: `benches/latch_offset.sp` at tt with two fixed-seed samples gave -8.1 and -5.6 mV at the
latch input (preamp offsets -0.87 and -0.71 mV, gain 4.52 and 4.53). Two samples give no sigma
worth quoting, and the common sign suggests a systematic part that the sigma row does not see.

Open: the commit margin and the track window at slow pull in opposite directions. With CLKL 260 ps
after CLK falls at slow and PHI_TRK no later than 600 ps after it (for 1.65 ns of tracking), the
latch has about 340 ps to decide 1 mV and settle its SR output at slow, against 635 ps now.

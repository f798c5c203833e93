# latch: offset sigma 5.8 mV against 4 mV

What failed: the latch's offset from 40 fixed-seed mismatch samples (successive approximation on a
single decision, kit mismatch on every device) is 5.8 mV sigma at tt, 6.6 mV at slow and fast,
against the 4 mV budget. The input pair alone is 2.4 um2 a device (3.6 mV by the budget's formula,
3.2 mV for a 12u/0.2u pair in the kit's own mismatch samples).

Cause: the inputs sit near 1.0 V and the tail falls to ground, so the input pair works at about
0.6 V of overdrive and the voltage gain before regeneration is only 1-2. The cross-coupled pairs'
mismatch then reaches the input almost unreduced: a 10 mV gate shift on one cross NMOS moved the
threshold by 3-10 mV depending on sizing. Resetting DN and DP to VDDD made this worse (8.9-11.6 mV),
as did an equaliser between them (8.5 mV): left alone, DN and DP settle in reset to VDDD less the
threshold of their own cross NMOS, which cancels most of that device's mismatch.

What was done: no reset on DN and DP; a wide, short input pair (12u/0.2u) for lower overdrive;
cross NMOS at 2.4u/0.3u. A 4.8 um2 pair (16u/0.3u) reached 4.8 mV but took 39 uW and remembered
the last decision by 20 mV or more at slow, because DN and DP, charged only through the cross NMOS in
subthreshold, do not settle within the reset. With the chosen sizes the remembered part is
+-0.27 mV at tt, +-1.2 mV at slow and +-0.12 mV at fast. Referred through the preamp's gain of at
least 3.5, 6.6 mV is 1.9 mV at the input against 1.2 mV budgeted.

Attempts on the offset after the latch moved onto the extracted slice (8 fixed seeds, `benches/latch_offset.sp`,
and the latch bench for the other latch rows; `signoff sim` on copies of 063a911's circuit, whose figures were
4.76, 5.30 and 4.44 mV at tt, slow and fast):

| attempt | change | offset sigma | latch bench |
|---|---|---|---|
| 1 | input pair 24/0.2 um in place of 12/0.2 um | 3.48 mV at tt | tt: decision 279.8 ps, commit margin -20.7 ps, common mode at CLK rising 76.8 mV, 63 latches 2152 uW |
| 2 | both cross pairs twice as wide (NMOS 4.8/0.3 um, PMOS 2.4/0.13 um) | 3.42 mV at tt | tt: decision 275.1 ps, commit margin -23.9 ps, common mode 46.4 mV, 63 latches 1835 uW, kick 0.63 mV |
| 3 | attempt 2 with the preamp's doubled clamp followers | 3.60 mV at tt, 5.15 mV at fast; at slow one sample found no operating point (with a 1 Tohm shunt on every node it did) | fast: decision 189.7 ps (met), commit margin -94.8 ps, 2654 uW; slow: the bench stopped, its secant's hold did not land within 1 mV +-10 % |

Attempt 1 costs 41 % more latch power and a worse common-mode recovery. Attempts 2 and 3 meet the
offset at tt only, lose it at fast against the landed latch (5.15 against 4.44 mV, 8 samples each), and
at slow the wider cross pair keeps a memory of the last decision through DN and DP, as the 4.8 um2 pair
did before, so the latch bench can no longer set its 1 mV input there. None was adopted; the row stays
pending with 4.76, 5.30 and 4.44 mV.

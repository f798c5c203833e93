# th: hold drift over 3.1 mV at slow and fast

What failed: with the array on its own bias block and ladder, and 690 fF of extracted wiring on each
hold line, the held difference moves by more than 3.1 mV (0.25 LSB) over the 2.5 ns hold at slow and
fast (row `th_drift`). At tt it meets the row.

Attempts, each a full run of bench `th` on the schematic:

| design | tt | slow | fast | settling at the same corner |
|---|---|---|---|---|
| before this change: fixed VBN/VBP, 120 fF wire, tt only | 3.46 mV | not run | not run | 1315 ps (tt) |
| real bias and ladder, 690 fF wire, ENABLE_B 8u/8u | 2.14 mV | 4.99 mV | 3.96 mV | 1610, 1882, 1520 ps |
| same, hold capacitors 3.36 pF (47.3 um square) | not run | 4.33 mV | not run | not reached at slow: 2.05 mV off at the end of track |
| kept: same with 2.24 pF, XMCB 24u, PD pull-up 4u | 2.14 mV | 4.98 mV | 3.94 mV | 1611, 1885, 1521 ps |

Cause: the drift is the charge that the preamp input devices' gate-drain capacitance carries into the
hold nodes while the array's outputs move after the hold begins (`th-array-load.md`). The 13 fF MIM
neutralization in each preamp unit was set at tt; the drift grows at both slow and fast, which points
to the devices' capacitance and the outputs' swing moving over corners while the MIM capacitor does
not. Between the old and the new bench the tt drift fell from 3.46 to 2.14 mV; the extracted wiring
(about 10 % more capacitance) explains only part of that, the real tail bias and reference kick the
rest, and the two were not separated.

Why the T/H cannot fix it: the drift falls only in proportion to the hold node's total capacitance,
and settling rises with it. At slow the row would need about 1.6 times the capacitance (about 10 pF a
side), while settling already misses 1.65 ns with today's 2.24 pF (1882 ps). The 3.36 pF attempt
lowered the drift by 13 % and lost settling outright.

Open: the neutralization must track the input devices' gate-drain capacitance over corners, for
example a dummy input device with its drain and source on the opposite output in place of the MIM
capacitor (`cir/preamp.sp`, XC1 and XC2). Until then `th_drift` misses at slow and fast.

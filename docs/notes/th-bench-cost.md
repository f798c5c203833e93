# th bench: cost

What failed: the `th` bench was the largest block bench in CI's CPU time, about 17 minutes of one core
a corner (52 minutes for tt, slow and fast in the clean-clone CI run of 651ac0a, README, Cost).

Where the time goes (ngspice `rusage all`, schematic, tt, 2026-12-21): one 343 ns transient with a
50 ps print step, which is also ngspice's default maximum step. It took 10591 accepted and 1564 rejected
time points and 41518 Newton iterations (3.9 an accepted point) over 7796 equations. Of the 768 s,
device evaluation (matrix load) took 527 s, factoring with the default solver (Sparse 1.3) 174 s,
solving 26 s, and the operating point and parsing about 20 s together. The run is set by the number
of points and by the cost of evaluating the devices at each iteration. What the vectors store costs
nothing worth measuring: 147 MB at most, and the whole run is compute time.

What each row needs from the run:

| figure | window |
|---|---|
| `track_charge_fc` | 0.4 ns from the second track's start, at 8.0 ns |
| `ron_ohm` (the two ron copies) | 0.1 ns before the second sampling edge, 9.9 ns |
| `settle_ps`, `settle_error_mv` | the third track, 13.0 to 15.0 ns |
| `hd3_dbc` | 64 held samples, 2.5 ns after edges 4 to 67, up to 342.5 ns (31 cycles, the row's 96.9 MHz) |
| `drift_mv` | all 68 holds, 2.5 ns each, up to 342.5 ns; largest in hold 3, the first after the full-scale step returns (3.472 mV at tt), and up to 2.73 mV in the sine holds |
| `stress_v`, `gate_bulk_v` | every saved point of the run |
| `power_uw` (printed, no row) | 20 to 340 ns |

No part of the 343 ns measures nothing, and the 64-sample coherent record at 31/64 fs defines the HD3
row, so the transient stays as long as it is.

Attempts (runs two at a time beside other runs on the shared machine; ngspice's total elapsed seconds
of one corner; ngspice directly on the deck that `signoff sim` wrote, except where the table says
signoff; every run but the two of the final deck with `rusage all` added at the end of the control
block):

| change | corner | s | points accepted / rejected | iterations | figures against the deck as it was | result |
|---|---|---|---|---|---|---|
| none (signoff) | tt | 768 (12:49 wall) | 10591 / 1564 | 41518 | ron 8.391 ohm, settle 1695.86 ps, settle error 1.3931 mV, charge 210.448 fC, drift 3.4720 mV, HD3 -66.532 dBc, power 323.195 uW, stress 1.375106 V, gate 1.909385 V | reference |
| KLU | tt | 592 | 10589 / 1566 | 41511 | the same to every printed digit but three: HD3 -66.517 dBc (0.015 dB, limit -45), power 323.190 uW, and stress 1.3751054971 against 1.3751055040 V (signoff rounds them to 1.375105 and 1.375106); factoring 33 s | adopted |
| KLU, final deck (signoff, without `rusage`) | tt | 9:50 wall | | | as the KLU run, every digit | adopted |
| KLU, maximum step 100 ps (`tran 100p`) | tt | 436 | 8080 / 1722 | 34786 | settle 1661.25 ps (-35 ps), settle error 1.2828 mV, charge 212.209 fC, drift 3.4833 mV, HD3 -68.145 dBc | not adopted: the settling and drift rows move, both near their limits |
| KLU, trapezoidal method | tt | 466 | 9028 / 780 | 33114 | settle 1707.80 ps (+12 ps), charge 208.316 fC, drift 3.4817 mV, HD3 -66.784 dBc, stress 1.366771 V | not adopted: figures move |
| KLU, the two ron copies left out (a measurement of their cost, no ron figure) | tt | 474 | 10533 / 1589 | 41100 | settle 1697.35 ps, charge 209.038 fC, drift 3.4750 mV, HD3 -66.789 dBc, stress 1.372613 V | not adopted: loses `ron_ohm`; the other figures move too, through other time points |
| none (signoff) | slow | 645 (10:46 wall) | 10238 / 1602 | 41452 | ron 12.053 ohm, settle 1950.25 ps, settle error 2.7256 mV, charge 164.925 fC, drift 7.1134 mV, HD3 -75.605 dBc, power 250.814 uW, stress 1.414448 V, gate 1.813228 V | reference |
| KLU (signoff) | slow | 511 (8:32 wall) | 10238 / 1602 | 41452 | all the same to every printed digit; factoring 30 s against 97 s | adopted |
| KLU, final deck (signoff, without `rusage`) | fast | 8:40 wall | | | settle 1604.81 ps, drift 4.2572 mV, HD3 -61.744 dBc, ron 7.502 ohm, charge 224.805 fC, stress 1.410029 V; no reference run at fast here, the CI run of 651ac0a gave 1605 ps and 4.26 mV (docs/review.md) | adopted |

The step tests show that at this tolerance the settling figure still depends on the time points by tens
of picoseconds (50 to 100 ps maximum step), so any change that moves the points (maximum step, method,
fewer devices) moves `settle_ps` and `drift_mv`, which are near or over their limits. The two ron
copies cost about a fifth of the device evaluation (403 s against 509 s of load time) and are needed
only up to 10 ns, but one deck holds one circuit for the whole run.

Fix: the bench solves with KLU (`.option klu`), as the converter benches and `pd` do. Points and
iterations stay the same; factoring takes 3 to 5 times less. A corner takes 21 to 23 % less: 768 s to
592 s at tt (12:49 to 9:50 of wall time through signoff) and 645 s to 511 s at slow (10:46 to 8:32),
so the three corners should come to about 40 of CI's CPU minutes instead of 52. The circuit, the transient, the save list and every row are unchanged.

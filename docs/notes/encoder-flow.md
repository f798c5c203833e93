# encoder: stock flow, power and leakage

The encoder goes through the stock OpenROAD flow on sg13g2_stdcell with `flow/encoder/config.mk` and
`flow/encoder/constraint.sdc`, run by `benches/flow.py` (the flow bench in the sign-off, and
`make encoder-power`, which writes `rtl/encoder_power.toml`). Figures below are from `make encoder-power`
on 2026-12-22 (2 cores, 336 s of CPU, 4.8 minutes).

| figure | value | plan |
|---|---|---|
| routing, antenna and KLayout DRC violations | 0 | 0 |
| worst setup slack, slow and fast at 4.0 ns, 5 % derate | 0.718 ns (slow) | >= 0 |
| worst hold slack, slow and fast | 0.126 ns (fast) | >= 0 |
| cells, fill left out | 469 | <= 600 |
| power at 200 MS/s, typical Liberty | 1.69 mW | <= 1 mW |
| leakage at 85 C, tt 1.2 V / ss 1.08 V / ff 1.32 V / ff 1.08 V | 0.58 / 0.057 / 3.96 / 3.22 uA | 1 uA |

## Clock root over the fanout limit

What failed: with CTS_BUF_DISTANCE = 100 the tree's root buffer drove its 16 branch buffers directly,
twice Liberty's fanout limit of 8 (report_check_types at slow).

Fix: CTS_BUF_DISTANCE = 50, which adds a level below the root. No fanout, slew or capacitance
violation remains at either corner (the bench prints `electrical_violations`).

## Power over the plan's 1 mW

What failed: report_power gave 1.94 mW with the tree built from sg13g2_buf_8, against the plan's 1 mW.
The activity is an Icarus run of the final netlist, without delays, on the thermometer of a full-scale
96.875 MHz sine at 200 MS/s: neighbouring samples lie nearly half a cycle apart, so about 41 of the 63
latch lines change every sample.

Cause: the 69 registers take 1.25 mW (74 %), mostly the internal power of sg13g2_dfrbpq_1 on every clock
edge and on the data that changes. The clock tree took 0.47 mW.

Fix: the tree built from sg13g2_buf_2 alone (CTS_BUF_LIST), whose clock pins still see 61 ps of slew at
typical, brings the clock to 0.22 mW and the total to 1.69 mW. The rest is set by the registers that the
RTL asks for (63 input and 6 output registers, each with reset), and the RTL was not changed, so the
plan's 1 mW is not met. With 1.69 mW in place of the 1.0 mW estimate, the converter's budget at tt is
10.8 mW against the specification's 12 mW.

## Leakage over the plan's 1 uA

The leakage is computed in ngspice from the kit's transistor netlists of each used cell at each
power-down corner, averaged over the cell's input states (registers with the clock low, reset released,
and either stored bit), times the cell's count. At ff and 1.32 V it is 3.96 uA, four times the 1 uA
that the power-down budget holds for the encoder; the registers and buffers leak most. Nothing was
changed for it.

## Checks left out

KLayout's density rules (AFil.g, M1.j to M5.j, TM1.c, TM2.c) fail on the block alone: a 162 um square
with no fill has 20 % Activ against 35 % and too little metal. They judge the filled chip, so the bench
runs the deck with `--no_density` for its violation count and prints the density rules' count apart
(8 on this block). The flow's GDS holds its pins on datatype 2, the deck's pin layer, so nothing is
copied before the deck runs.

## Leakage deck

In one deck with every cell, one state (sg13g2_and4_1 with all inputs high) made ngspice fall back to
gmin stepping, which dropped the nodesets that hold the registers' stored bits, so every register read
0. The registers now get a deck of their own, and the bench fails if a register does not hold its bit.

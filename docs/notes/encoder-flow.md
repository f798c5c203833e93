# encoder: stock flow, power and leakage

The encoder goes through the stock OpenROAD flow on sg13g2_stdcell with `flow/encoder/config.mk` and
`flow/encoder/constraint.sdc`, run by `benches/flow.py` (the flow bench in the sign-off, and
`make encoder-power`, which writes `rtl/encoder_power.toml`). Figures below are from `make encoder-power`
on 3b1baf8, 2026-12-22 (161 s of CPU, 2.3 minutes); the first column from the same target on 39fc835's
RTL, before the change that the power section describes.

| figure | registered thermometer (39fc835) | Gray register on clk falling (3b1baf8) | plan |
|---|---|---|---|
| routing, antenna and KLayout DRC violations | 0 | 0 | 0 |
| worst setup slack, slow and fast at 4.0 ns, 5 % derate | 0.718 ns (slow) | 0.068 ns (slow, clk high 55 %) | >= 0 |
| worst hold slack, slow and fast | 0.126 ns (fast) | 0.125 ns (fast) | >= 0 |
| cells, fill left out | 469 | 386 | <= 600 |
| power at 200 MS/s, typical Liberty | 1.69 mW | 0.564 mW | <= 1 mW |
| leakage at 85 C, tt 1.2 V / ss 1.08 V / ff 1.32 V / ff 1.08 V | 0.58 / 0.057 / 3.96 / 3.22 uA | 0.33 / 0.033 / 2.19 / 1.78 uA | 1 uA |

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

Attempt 1: the tree built from sg13g2_buf_2 alone (CTS_BUF_LIST), whose clock pins still see 61 ps of
slew at typical, brings the clock to 0.22 mW and the total to 1.69 mW; kept. The rest is set by the 69
registers that the RTL asked for (63 input and 6 output registers; the kit's only flip-flops have a reset).

Attempt 2: the input register as latches open while clk is high (sg13g2_dlhq_1), which take the latch
lines as the registers did on clk rising but switch fewer internal nodes. Without a reset the first
output after reset was unknown (the flow's activity bench stopped on it); with one, Yosys mapped each
latch as a plain latch behind a gated enable (nand2b of clk and rst_n, with its own tree) and an AND on
every data line, so the latches closed about 0.5 ns after the registers' clock and the latch lines broke
hold by 0.52 ns at slow; the repair looped and was stopped, with no power figure. Withdrawn (scratch
runs, 2026-12-22).

Attempt 3: no input register. Each latch's SR stage holds its decision from one clk falling edge to the
next, so the logic can run on the latch lines and register only the Gray code, on clk rising: 12 registers.
0.690 mW, but -0.31 ns of setup slack at slow at 4.0 ns: the lines were constrained to arrive up to
0.55 of the period plus 0.3 ns after clk rising, which left 1.5 ns for the whole logic. Withdrawn (scratch
run, 2026-12-22).

Attempt 4, adopted: as 3, with the Gray register on clk falling, the edge that ends the SR stages' hold.
The lines and the Gray registers then take the same edge, so the duty drops out and the logic has the
period less the lines' settling (constrained to 1.0 ns after clk falling; the latch decides 0.58 ns after
CLKL rises at slow). The Gray code crosses to the output register in the low phase, which the constraints
now take at its shortest, clk high 55 % of the period (1.8 ns at 4.0 ns). The first run gave -0.017 ns:
the port delays counted from a register clock pin nearest the mean arrival, which was a Gray register's
inverted clock, so the lines' delay started from the wrong edge; the reference is now taken among the
registers on clk rising. Then 0.057 ns, and on the committed RTL -0.041 ns: Yosys had built the Gray to
binary conversion as a chain of five XORs (1.16 ns at slow). Written as a tree of pairs, the run on
3b1baf8 gives 0.068 ns at slow (the same slack, cells and power with bits 1 and 0 taken from bit 2
rather than its pair written out again: flow bench on a copy, 2026-12-22), though the netlist again holds a chain of five xor2 on d[0]: Yosys and
ABC rebuild the parity as they choose, and this path is the one with the least slack. Two ways to win
margin there left it as it was (scratch runs on 3f11eb6, in either form of the parity): a setup margin of
0.2 ns for the flow's repair (SETUP_SLACK_MARGIN) gave 0.003 and 0.069 ns, since resizing cannot shorten
the chain, and ABC's delay target set to 1.5 ns (ABC_CLOCK_PERIOD_IN_PS) gave the same netlists as
without it. Power 0.564 mW:
registers 33 %, logic 60 %, clock tree 7 % (report_power of that run). The activity is simulated without delays, so the logic's glitches as the 63 lines settle are not
in it.

The RTL keeps its latency of two cycles: D<5:0> still changes after clk rising, two cycles after its
sample. The encoder bench and the reset test set their words 300 ps after clk falling, as the latch lines
settle, since the Gray registers now take that edge. The converter benches draw the encoder's charge after
clk falling.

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

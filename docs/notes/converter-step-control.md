# Converter cycle cost: where the time goes, a looser step control that the co-simulation refuses, and the encoder replayed instead

What failed: a converter cycle costs about 40 s of one core (README, Cost), so CI's whole-converter
cycles alone need about 167 minutes on two cores against the 100-minute bar.

Where the time goes (a 7-cycle cut of the `adc` deck at tt, reltol 1e-3, `rusage all`, run beside
eight other simulations on 2026-12-21): 6523 Newton iterations over 2023 time points, 485 of them
rejected; of 500 s in all, 430 s loading the matrix (device evaluation), 39 s factoring and 8 s
solving. The converter holds 2741 PSP MOSFETs and 558 rppd resistors (r3_cmc), both as OSDI models:
65 latches of 21 devices (1365), the preamp array (715 MOS, 258 rppd), the ladder's trim selection and
strings (453 MOS, 297 rppd). So a cycle's cost is its device evaluations: time points times
iterations times devices, with no faster solver to choose.

Why so many time points: ngspice prints "Reducing trtol to 1 for xspice 'A' devices": with the
encoder's d_cosim and its bridges in the deck, the truncation-error tolerance drops from the default 7
to 1, which shortens the steps everywhere.

Attempt: `.option xtrtol=7` (keeps trtol at 7 with XSPICE devices). On the 7-cycle cut it halved
the time points (988 against 2023) and took 219 s of CPU against 325 s. The whole `adc` run at tt
with it (`signoff sim ... adc --corner tt` with the option added) logged 57 "time reversal ... in
Icarus Shim VPI" errors from 7.8 ns on: a rejected step takes analog time back, and the Icarus
co-simulation, already advanced, cannot follow, so the encoder's state after such a step is not
trustworthy. Stopped and not adopted; the benches keep ngspice's choice of trtol 1.

Fix (adopted): the converter benches simulate `cieflax_core`, the macro without its encoder (the 5 fF
input load of each line and the 100 fF clock root stay in it; the encoder's charge was already a
current drawn from VDDD by the bench), save the 63 latch lines and CLKD, and afterwards run the same
RTL in Icarus on the words those lines held at each rising edge of CLKD, read with the bridge's levels
(0 below 30 % of VDDD, 1 above 70 %, x between; the clock rising at 70 %); `cieflax/replay.py` with
`benches/encoder_replay.sv`, tested by `tests/test_replay.py`. With no XSPICE device in the deck,
ngspice keeps trtol 7. `cieflax_adc`, the macro as delivered, is now that core plus the co-simulated
encoder; the `pd` bench ran it so until it too took the core (`pd-bench-cost.md`).

| run (tt, schematic, 2026-12-21) | co-simulated encoder (landed deck) | encoder replayed |
|---|---|---|
| 15-cycle scratch bench, 12 samples with steps of up to 62 LSB, side by side with about five other runs | codes 11 12 47 1 61 33 37 22 54 29 43 44; 440 s, 29.3 s a cycle | the same 12 codes; 252 s, 16.8 s a cycle |
| `adc` bench (`signoff sim signoff/cieflax.toml adc --corner tt`) | 35.146 dB, 10.86 mW (clean-clone CI run of c598b00) | 35.146 dB, 10.87 mW, phase error -0.78 degrees; 909 s for 68 cycles, 13.4 s a cycle beside four to six other runs |
| `wake` bench at tt | 25.8 ns | 25.799 ns; 12.3 and 14.9 s a cycle |

A cycle costs about a third of what it did. The replay's tests also showed that the Gray ROM, written
with `if (hot[k])`, dropped an unknown line instead of passing it on, so an undecided latch at the
transition gave code 0 rather than an undecided code (`encoder-unknown-line.md`).

What failed next: at trtol 7 one of the eight runs of `make trim` (part 6) stopped at 2.33 ns with
"Timestep too small ... trouble with node xpackage.vdda_l", the inner node of the VDDA bond wire in
the package model; with `method=gear` the `adc` bench stopped the same way at tt at 164 ns, and with
the array extracted at slow at 64 ns. The same part 6 deck passed with trtol 1 (1308 points in 30 ns,
216 s), trtol 3 (871 points), a 50 ps maximum step (952 points) and `xmu=0.45` (647 points), but
`itl4=40` did not: the step stalls there, it is not short of iterations.

Attempt: 200 ohm across each 1 nH bond wire of the package model, for the wire's loss at GHz. Part 6
then ran its 30 ns (642 points, 94 s; 656 with 1 kohm, 610 with 50 ohm), but in the next `make trim`
part 3 stalled at 8.62 ns at the same node, and the `adc` bench at slow with the array extracted at
269 ns: the damping only moved the steps. Withdrawn; the package model is R and L again.

Attempt: ngspice's default vntol of 1 uV in place of the decks' 50 uV. Part 3's deck (30 ns, the
array extracted) stalled at 8.62 ns with 50 uV and ran through with 1 uV (651 points, 94 s; 621
points with the damped package, 125 s with KLU and 241 s with ngspice's default solver); but in the
`make trim` that followed, part 1 stalled at 8.62 ns with 1 uV. Kept, as the default, but not a cure.

Cause: the decks' `abstol=1e-9`, a thousand times ngspice's default current tolerance, so Newton's
method accepted device currents a nanoampere from converged. In the first clean-clone CI run of this
deck (459f762, 2026-12-21) the `adc` bench at slow stalled at 1.46 ns at trtol 7 and, run again, at
1.35 ns at trtol 1, and `wake` at fast at 26.5 ns. Each stalled deck, cut to 30 or 40 ns with its
steps unchanged, was run again with one option changed:

| deck (stall) | as run | abstol 1e-12 | other changes |
|---|---|---|---|
| `adc` slow, array extracted (1.35 ns at trtol 1, 1.46 ns at 7) | stalls at 1.35 ns | passes: 653 points, 90 s | gear at trtol 1 passes (1834 points, 189 s); reltol 1e-4 passes (1531, 166 s); 1 nS shunts pass (659, 87 s); `noopiter` and ngspice's default solver stall at 1.46 ns |
| `make trim` part 1 (8.62 ns at trtol 7, vntol 1 uV) | stalls at 8.62 ns | passes: 649 points, 88 s | |
| `wake` fast (26.5 ns at trtol 7) | | passes: 993 points in 40 ns, 93 s | |

Fix: the converter decks leave abstol and vntol at ngspice's defaults (1 pA, 1 uV). In case a run
still stalls, `simulate` runs it again from the start at trtol 1, prints a "* stalled" line naming the
time, and keeps the stalled log (`tests/test_testbench.py`); a run that stalls at trtol 1 too fails
the bench. A retried run costs its cycles twice over, which `cieflax/cost.py` does not count: the
README's cost table names the retries of the CI run.

With the routed encoder's charge in place of the 1 mW estimate (1.69 mW, drawn as 400 ps triangles of
35 mA peak), the `adc` bench at tt stalled at 93.6 ns at trtol 7, at the package node of VDDA
(`signoff sim signoff/cieflax.toml adc --corner tt` on the working tree, 2026-12-22), and ran through
at trtol 1. The charge is now drawn as triangles 1 ns wide, closer to the time over which the routed
encoder's logic switches (its slowest path is about 3 ns at slow); whether that alone keeps the
converter runs from stalling was not shown before the CI run, which the README's cost table reports.

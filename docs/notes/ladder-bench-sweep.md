# Ladder bench: code sweep

What failed: the first 64-code sweep of each end, one dc sweep with the trim pins driven by B sources
from a code voltage, took 8.5 minutes at tt, and nearly every step fell back to gmin stepping (about
290 iterations of 7 ms). With the pins on E-source tables in gray order, so that one pin changed a
step, tt and fast took about 4 minutes, but at slow one step failed gmin and source stepping and fell
into a transient op point, which had not finished after 13 minutes (2026-12-21).

Cause: from a solved point, Newton's method does not follow even a single pin step of this netlist; it
was not traced further.

Fix: the bench solves one op point from scratch for each code (the pins altered between them), as it
does for the mid codes, and keeps its counters and results in the const plot because every op opens a
plot of its own. No op point fell back to a transient one at tt, slow or fast; at fast 18 of the 129
needed source stepping after gmin stepping failed. Still open: the cost. A corner took 15 minutes at
tt, 7 at slow and 23 at fast of wall time beside other runs on the shared machine, against 32 s for
the old bench's nine op points; each op point costs 190 to 310 iterations, more where source stepping
is needed.

Cost, later: every op point first spent ngspice's plain Newton attempt (up to 100 iterations) before the
gmin stepping that solved it. With `.option noopiter` the bench goes straight to gmin stepping; at tt
all 159 printed figures came out the same to six digits, and the run took 6.1 minutes beside the eight
runs of `make trim`, against about 15 minutes a corner in the clean-clone CI run of 651ac0a
(2026-12-21). The `ladder_mismatch` bench takes the same option (three seeds at tt, same figures).

Cost, second round: the bench took 208 s of CPU at tt (`signoff sim signoff/cieflax.toml ladder
--corner tt -j 1`, `/usr/bin/time`, beside other runs on the shared machine). Counting ngspice's
iterations after each op point (`rusage totiter`, in a copy of the run deck) put nearly all of it in the
130 op points: 23264 iterations for the mid-code point and the 128 code points, 93 to 316 a point, all
in dynamic gmin stepping; an iteration costs 4 to 6 ms, three quarters of it loading the PSP and rppd
devices, and parsing the deck about 2 s. Every code of both ends is printed and read by `make steps`,
so no op point can go.

Attempts at tt (iterations of the mid-code point and the 128 code points, from `rusage totiter` in a copy
of the run deck; CPU of that whole run beside other runs; figures against the landed bench's 159):

| attempt | iterations | CPU | figures |
|---|---|---|---|
| landed, `.option noopiter` (gmin divided by up to 10 a step) | 23264 | 226 s | - |
| `gminfactor=3` | 14014 | 179 s | all the same in print |
| `gminfactor=5` | 10948 | 158 s | all the same in print |
| `gminsteps=0`: straight to source stepping | 8826 | 139 s | 20 differ in the last printed digit, at most 1e-5 LSB |
| `gminsteps=0 srcsteps=3`, 5 and 10: fixed source steps | | | source stepping failed at the first codes and fell into a transient op point; stopped |
| one pin swept from a solved point in 0.05 V steps (dc) | about 200 a pin | | Newton follows at about 8 iterations a step: no cheaper than a new op point (about 180); at 0.1 V and more, steps fell back to gmin stepping |
| `gminsteps=0`, and code 32 of each sweep taken from the mid-code point, and power-down by `alter vpd` in place of `alterparam` and `reset` | | 134 s | 65 differ: the moves by up to 3e-6 LSB (an op point from scratch repeats only to about that), `vcmo_pd_shift_mv` 0.447273 to 0.445659; not kept for 2 of 130 points and one parse |

On a probe of the mid-code point and codes 0 to 7 of the top end (1349 iterations as landed), gminfactor
1.5, 2, 100 and 1000 took 2143, 1550, 2032 and 2482 iterations and `gminsteps=10` 1202: the count
follows the factor unevenly.

What failed: source stepping (`gminsteps=0`) ran every op point at slow without a transient op point,
but its `trim_step_top_lsb` and `trim_step_bottom_lsb` came out 0.142217 against 0.125 (the landed bench:
0.110149), and `trim_step_min_top_lsb` 0.0776542: the op points of codes 20, 21 and 32 landed about
0.028 LSB (0.35 mV) away from those of gmin stepping, and `path_p_ohm_code32` 2 ohm away, while Newton's
test passed (reltol 1e-3 of a 0.9 V tap is 0.9 mV). Not adopted.

Adopted: `.option noopiter gminfactor=5`, gmin divided by at most 5 a step. Every one of the 159
figures is the same in print as the landed bench's at tt (copy of the run deck), slow and fast (both
decks through `signoff sim`). The saving is at tt only: at slow and fast the CPU stayed within the
spread of runs on the shared machine, so over the three corners it is about a tenth of the bench
(208 + 196 + 136 = 540 s landed against about 145 + 195 + 143 = 483 s, the tt figure scaled from the copies), not the half hoped for. Still open: a cheaper op point that is as
accurate as gmin stepping at every corner.

| corner | CPU, landed | CPU, gminfactor=5 | figures |
|---|---|---|---|
| tt | 208 s (`signoff sim`), 226 s (copy) | 158 s (copy) | all 159 the same in print |
| slow | 196 s | 195 s | all 159 the same in print |
| fast | 136 s | 143 s | all 159 the same in print |

(`signoff sim signoff/cieflax.toml ladder --corner C -j 1 --out DIR` in scratch copies of the working
tree, one with the landed deck, `/usr/bin/time`, the two side by side and beside other runs on the shared
machine, 2026-12-21.)

Against the README's results table (CI run): tt step 0.110171, range +3.52458, 28160 um, 5.56897 pF,
VCMO 0.447273 mV (table 0.1102, +3.52, 28160 um, 5.57 pF, 0.45 mV); slow 0.110149, +3.52401, 5.073 pF,
0.676164 mV (0.1101, +3.52, 5.07 pF, 0.68 mV); fast 0.110255, +3.52696, 6.34353 pF, 0.0752319 mV (0.1103,
+3.53, 6.34 pF, 0.08 mV).

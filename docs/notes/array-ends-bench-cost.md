# Array ends bench: cost of the threshold sweeps

What cost: the `array_ends` bench took 150 s of CPU at tt (`signoff sim signoff/cieflax.toml array_ends
--corner tt -j 1`, `/usr/bin/time`, beside other runs on the shared machine), about 5 minutes a corner in
CI. It swept the input in five dc sweeps on a 0.05 mV grid, one a unit (32 from -10 to 10 mV, 1 from
-0.40 to -0.375 V, 2 from -0.39 to -0.36 V, 63 and 62 the mirror of those), 2605 points in all, and read
each unit's threshold where its output crosses zero between two grid points.

Cause: ngspice's counters (`rusage all` after the first two sweeps, in a copy of the run deck) put the
time in Newton iterations, about 12 ms each, three quarters of that loading the devices: the first two
sweeps took 1642 and 2518 iterations for 401 and 501 points. Every sweep starts from an op point solved
from scratch, 303 iterations (its plain Newton attempt, up to 100, fails and dynamic gmin stepping
takes the rest), and then about 3.3 iterations a point; but a crossing needs only the two grid points
about it, and the other points of each window are there only to find it.

Attempts at tt (op point at vd = 0 alone, in a copy of the run deck; iterations from `rusage all`):

| attempt | iterations of the op point | note |
|---|---|---|
| landed | 303 | |
| `.option noopiter` | 214 | |
| `.option noopiter klu` | 411 | KLU takes another gmin-stepping path |
| `.option klu` | 512 | |
| `.option noopiter gminsteps=0` (source stepping) | 214 | |
| `.option noopiter gminfactor=3` | 131 | |
| `.option noopiter gminfactor=5` | 109 | |

Whole benches at tt (figures against the landed bench's eleven: the five crossings and six errors):

| attempt | sweeps | points | iterations | CPU | figures |
|---|---|---|---|---|---|
| landed | 5 | 2605 | | 150 s | - |
| coarse and fine, `noopiter` (adopted) | 3 + 5 | 203 + 155 | 3571 | 53 s | errors within 2e-7 LSB; `at32` 5.2e-12 to -2.4e-13 V |
| the same with `gminfactor=5` | 3 + 5 | 203 + 155 | 3866 | | errors within 2e-7 LSB |
| the same with `gminsteps=0` | 3 + 5 | 203 + 155 | 3241 | | `end_error_63_lsb` 3e-6 LSB off; not adopted |

Fix: each of the landed windows is swept first at 0.5 mV, every tenth point of the same grid (units
1 and 2 share one sweep from -0.40 to -0.36 V, 62 and 63 one from 0.36 to 0.40 V, the centre keeps -10
to 10 mV), and each unit is then swept on the 0.05 mV grid from one coarse step below the coarse pair
about its crossing to one above it (31 points); the crossing, the tap voltages at the sweep's first
point and the printed lines are as before, and a unit with no crossing in its window still leaves no
figure. `.option noopiter` skips the plain Newton attempt of each sweep's first point. The windows, the
grid and the rows are unchanged; the errors move by at most 2e-7 LSB at tt (the points about a crossing
are now reached from a nearer start), against the row's 0.1 LSB and its least margin at tt of 0.077 LSB.

| corner | CPU before | CPU after | worst error after | unit 1, 2, 62, 63 after |
|---|---|---|---|---|
| tt | 150 s | 53 s | 0.022918 | -0.022918, -0.018893, +0.018893, +0.022918 |
| slow | | 111 s | 0.070058 | +0.070058, +0.041340, -0.041340, -0.070058 |
| fast | | 86 s | 0.093912 | -0.093912, -0.062578, +0.062578, +0.093912 |

Printed at tt, landed and adopted: `centre_error_lsb` 1.54543e-07 and 1.54063e-08, `end_error_1_lsb`
-0.0229181 and -0.0229179, `end_error_2_lsb` -0.0188933 and -0.0188932, `end_error_62_lsb` 0.018893 and
0.0188932, `end_error_63_lsb` 0.0229178 and 0.0229179, `end_error_worst_lsb` 0.0229181 and 0.0229179;
`at1`, `at2`, `at62` and `at63` the same in print (-0.3880063, -0.3754489, 0.3754489, 0.3880063 V).
The landed deck was not run at slow or fast.

(`signoff sim ... --corner C -j 1` in a scratch copy of the working tree with its 18.2 um end links,
beside other runs on the shared machine, 2026-12-21.) Slow and fast are those of the drawn 18.2 um
links in `array-ends-link.md` (+0.070, +0.041 and -0.094, -0.063); the README's results table (0.070,
0.026, 0.144) is still that of the 15.5 um links.

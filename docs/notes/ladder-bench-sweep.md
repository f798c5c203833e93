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

# Power-down bench: cost of the operating point, the latches and the step control

What cost: the `pd` deck ran the macro with its encoder co-simulated (`cieflax_adc`), gear at
trtol 1, 20 ns with the current averaged over 10-20 ns. One deck at tt and 85 C took 49.8 s of CPU
and at fast 52.4 s (a scratch copy of the run deck with `rusage all` added, on the shared machine,
2026-12-22); `signoff sim signoff/cieflax.toml pd --corner tt` runs two decks (85 C and the split
supply's VDDD 1.08 V) after the array's extraction and LVS, about 82 s, and took 183.9 s (user+sys,
`/usr/bin/time -v`). The README's cost table counts 28 CPU-minutes for the seven decks of a CI run.

Where the time went (the landed deck at tt, 85 C, from ngspice's counters):

| part | landed | cause |
|---|---|---|
| netlist parsing and subcircuit expansion | about 10 s | the kit's device wrappers, 2741 PSP and 558 r3_cmc instances; fixed |
| operating point | 447 iterations, 9.2 s | the plain Newton attempt fails (100 iterations), then gmin stepping by factors of 10 |
| transient | 1126 iterations over 430 points, 25.1 s of device loading | trtol 1, which ngspice sets for the d_cosim device; 100 ps steps over 20 ns |
| latches | | the operating point leaves all 65 latches' SR stages balanced (Q at 0.66 V at tt), 2.5 mA from VDDD; the first clock edge tips them, and the deck waited 10 ns |

An iteration costs about 22 ms, nearly all of it loading the devices (34.3 s of the 40.8 s of
analysis); KLU's factoring and solving took 3.7 s.

The landed figure was also low. Against a reference run (the core, trap, reltol 1e-4, trtol 1, 20 ps
steps, 20 ns, the latches started decided), whose two windows agreed within 0.003 uA, it read 0.18
uA low at tt and fast; gear at the reference's tolerances read 0.03 uA below trap. The current
before the first clock edge is within 0.012 uA of the reference, so the clock adds almost nothing
and the error is in the charge of the clock edges: each edge draws or returns 3 to 9 fC at each
supply, and the landed deck's edges missed the reference's by 0.3 to 0.9 fC each (fast, VDDD).

Attempts (transistor current in uA; scratch copies of the run deck, tt and fast at 85 C):

| deck | tt | fast | transient iterations at tt |
|---|---|---|---|
| reference | 9.947 | 14.455 | 2914 |
| landed | 9.766 | 14.274 | 1126 |
| core, trap, trtol 7, 100 ps, 20 ns | 9.823 | 14.471 | 1072 |
| the same, 0.4 ns largest step | 9.914 | | 563 |
| core, trap, trtol 3, 100 ps, 20 ns, the latches started by `.ic` | 9.732 | 14.476 | 852 |
| core, trap, trtol 1, 100 ps, 20 ns, by `.ic` | 9.927 | 14.428 | 969 |
| core, trap, trtol 1, 200 ps, 20 ns, by `.ic` | 9.953 | 14.447 | 787 |
| core, trap, trtol 7, 100 ps, 15 ns, windows 5-10 and 10-15 | 9.823 | 14.473 | 740 |
| core, trap, trtol 1, 100 ps, 15 ns | 9.933 | 14.438 | 931 |
| core, trap, trtol 1, 300 ps, 15 ns | 10.027 | 14.325 | 616 |
| core, trap, trtol 7, 200 ps, 15 ns | 9.915 | 14.268 | 680 |
| supplies and grounds ideal, no package resistance | no operating point at tt (gmin and source stepping failed); at fast the transient had not reached its end after 15 minutes, stopped | | |

Operating point: `noopiter` (gmin stepping at once) took 344 iterations at tt; with the pulls of the
fix below, `gminfactor=5` took 115 at tt and 186 at fast, `gminfactor=3` 187 and 136. The latches:
`.nodeset` on Q and QB left them balanced. `.ic` on the 65 Q lines started them decided, but each
iteration of the operating point then cost 84 ms against 22 (23 ms with one `.ic`, 91 to 146 ms with
130), so the deck took 40 s at tt, 46 s at fast and 59 s at slow and -40 C. Without a start the
latches tip at the first clock edges: by 5 ns at tt and fast, but at slow and -40 C (the split-supply
row run at slow) they tipped between 2 and 4 ns and drew for another 2 ns, and the first period read
10.92 uA against 8.22 for the second. A 20 uA pull on each Q for the first 20 ps left some latches
balanced at tt (403 uA before the first edge); 100 uA decided all of them at every corner.

Fix: the deck simulates `cieflax_core` (the encoder's RTL draws nothing in ngspice, its leakage stays
the 1 uA estimate line; the latch lines keep their 5 fF encoder load), trap with KLU at trtol 1 and
reltol 1e-3, `noopiter gminfactor=5`, and a 100 uA pull from each latch's Q to VSSD for the first 20
ps. It runs 12 ns and averages each source over two clock periods, 2-7 and 7-12 ns, printing both
(`transistor_first_period_ua`, `transistor_second_period_ua`); `transistor_ua` is their mean and
`current_ua` adds the encoder estimate as before. `rusage all` at the end puts ngspice's counters and
times in every run log. The periods differ by up to 0.08 uA at tt: all of it at the clock edges (the
charge of the flat parts of each period agrees within 0.01 fC with a run started by `.ic`), so the
mean is the figure. `cieflax/cost.py` reads 2.4 cycles a pd run from the `tran` line, 16.8 in a CI
run against 28.0.

Figures (`signoff sim signoff/cieflax.toml pd --corner C -j 1`, the working tree, 2026-12-22; the
landed deck from a clean copy of 39fc835):

| run | landed `current_ua` | now | the two periods now (transistors) |
|---|---|---|---|
| tt, 85 C (pd_current) | 10.766 | 10.911 | 9.871, 9.951 |
| slow, 85 C (pd_current) | 9.715 | 9.810 | 8.818, 8.803 |
| fast, 85 C (pd_current) | 15.274 | 15.422 | 14.417, 14.426 |
| fast, VDDD 1.08 V (pd_split_supply) | 14.942 | 15.080 | 14.095, 14.064 |
| tt, VDDD 1.08 V, 27 C (not a CI run) | 9.867 | 9.932 | 8.928, 8.935 |
| slow, VDDD 1.08 V, -40 C (not a CI run) | 9.163 | 9.209 | 8.200, 8.218 |

Each figure is 0.05 to 0.15 uA above the landed one, most of it the landed deck's error above; at tt
and fast the new figure is within 0.04 uA of the reference.

The planted fault (`tests/faults/ladder_taps_on_in_pd.patch`, applied to a copy of 39fc835 with the
new deck) reads 562.97 uA at tt, 523.79 at slow and 611.79 at fast (landed deck at tt: 562.79).

Cost, now: a deck takes 31.1 s at tt (716 iterations: 115 for the operating point, 601 over 236
points) and 32.0 s at fast (811: 186 and 625), in the same scratch copies as the landed figures above;
in the twelve `signoff sim` decks of the table and the fault, ngspice's "Total elapsed time" was 26.6
to 37.3 s a deck. `signoff sim ... pd --corner tt` took 145.2 s (user+sys), run side by side with the
landed deck's 183.9 s, both with the array's extraction. Not run: a CI run; the README's cost and
results tables still give the landed deck's figures.

# Array ends: the end links sized at tt miss at fast

What fails: row `array_ends` (the worst threshold error of units 1, 2, 62 and 63 against the centre's,
array_ends bench on the schematic array with its extraction's wire loads) is 0.070, 0.026 and 0.144 LSB
at tt, slow and fast against 0.1 (clean-clone CI run of c598b00). Unit 1's error changes sign between
slow (+0.026) and fast (-0.144): the end links (the averaging resistors to the dummy units 0 and 64,
15.5 um against 13.5 um for the others) were sized at tt.

Attempts (`signoff sim signoff/cieflax.toml array_ends` on copies of 4fd32a4 with `END_LINK_LENGTH`
changed in `tools/netlists.py` and the array netlist written again; unit 1's error, LSB):

| attempt | end link | tt | slow | fast |
|---|---|---|---|---|
| landed | 15.5 um | -0.070 | +0.026 | -0.144 |
| 1 | 14.5 um | | +0.009 | -0.164 |
| 2 | 16.5 um | | +0.043 | -0.125 |
| 3 | 17.5 um | | +0.059 | -0.107 |
| 4 | 18.2 um | -0.023 | +0.070 | -0.094 |

Each micrometre moves unit 1 by about +0.017 LSB at slow and +0.019 LSB at fast, so the spread between
the corners (0.17 LSB) stays and the length only centres it: 18.2 um puts every corner within the bound
(worst 0.094 LSB at fast, units 1 and 63; units 2 and 62 within 0.063).

Not adopted in that round: the end links are drawn (`layout/preamp_array.py`), and a longer link moves
the end units' thresholds, which the trimmed full-scale row reads from 14 transitions at each end; that
row is 0.483 LSB at slow against 0.5, so the change needs the tester histogram retaken (`make trim`)
and a whole CI run before it can land. The row stays pending at 0.144 LSB; attempt 4 is the change to
make with the next histogram.

Drawn: attempt 4 is now the end link of both the netlist and the layout (`END_LINK_LENGTH = 18.2` in
`tools/netlists.py` and `layout/preamp_array.py`). At 18.2 um from the row's common start the link's
top head would reach 154.6 um, past the via of the OUTP rise to the next unit (153.4 um), so a link
too long for the row now starts lower: the end links start 1.4 um below the others, their top heads
clear that via, and their implant and EXTBlock stand 0.38 um from the loads' (0.31 um is the least).
Both end links are one cell with its OUTP and OUTN resistors alike; the other 62 links and the
slice are unchanged (the slice's GDS is identical, so its picture and its extracted benches stay).
`signoff run signoff/preamp_array.toml` in a scratch copy on 2026-12-21: SIGNOFF PASS, DRC clean on
one thread, LVS 1,103 devices and 267 ports, the planted clamp fault applied unchanged and caught by
LVS. The extraction takes at most 0.2 fF off the outputs of units 0, 1, 63 and 64 (about 25 fF each)
and nothing off the buses, so the netlist's wire loads (25 fF an output, the buses' figures) stay.

Runs of the drawn length (`signoff sim signoff/cieflax.toml array_ends --corner` tt, slow, fast, one at
a time, in a scratch copy on 2026-12-21; schematic array with its wire loads; LSB from the centre unit):

| corner | unit 1 | unit 2 | unit 62 | unit 63 | worst |
|---|---|---|---|---|---|
| tt | -0.023 | -0.019 | +0.019 | +0.023 | 0.023 |
| slow | +0.070 | +0.041 | -0.041 | -0.070 | 0.070 |
| fast | -0.094 | -0.063 | +0.063 | +0.094 | 0.094 |

These are attempt 4's figures: the row is met at every corner on the schematic. The trim files, the
pending entry and the README's figures stay those of the 15.5 um links until the tester histogram is
retaken with the 18.2 um links (`make trim`) and a whole CI run reads the trimmed full-scale row.

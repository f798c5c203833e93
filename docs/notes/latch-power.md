# Latch power: 1524 uW at tt and 2170 uW at fast against 1500

What fails: row `latch_power` (the 63 latches' mean power at 200 MS/s, latch bench on the extracted
slice) is 1524 uW at tt, 1063 uW at slow and 2170 uW at fast against 1500 (CI run of 651ac0a).

Cause: the latch's power is the charge it moves each cycle (its internal nodes, the buffers and the SR
stage at VDDD) times VDDD and the clock rate, so it grows with VDDD squared and with the fast devices'
capacitance and short-circuit current: fast (1.32 V, ff, 85 C) draws 42 % more than tt. The SR stage
was widened for the commit margin, and the cross pairs and input pair set the decision and the
offset (`docs/notes/latch-real-node.md`, `docs/notes/latch-offset.md`).

Attempts (latch bench at tt, `signoff sim signoff/cieflax.toml latch --corner tt` on copies of
c598b00's circuit; the landed latch gives 290.7 ps, -59.1 ps, 46.7 mV and 1524 uW there):

| attempt | change | power | decision | commit margin | common mode at CLK rising |
|---|---|---|---|---|---|
| 1 | tail 3 um in place of 4 um | 1498.6 uW | 303.3 ps | -65.4 ps | 47.2 mV |
| 2 | SR stage PMOS 1.8 um in place of 2.5 um | 1483.8 uW | 271.3 ps | -83.5 ps | 46.7 mV |
| 3 | buffer PMOS 0.8 um in place of 1.2 um | 1494.3 uW | 317.3 ps | -48.1 ps | 46.7 mV |

Each meets the bound at tt by 0.1 to 1 % and gives up a decision or commit-margin figure that already
misses; none comes near fast, which needs 31 % less. Not adopted. Meeting the row at fast needs a
latch that moves less charge a decision, for instance one without the separate buffers and SR stage
that the commit margin now relies on; that is the same redesign the latch's timing rows ask for
(`docs/notes/latch-real-node.md`, Open). The row stays pending with 1524 and 2170 uW.

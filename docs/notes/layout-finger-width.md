# Layout: split fingers lost a third of the preamp gain

The first drawing split every device into fingers for common-centroid placement: each 20 um input
device as two PCells of two 5 um fingers (ABBA with end dummies), the 8 um tails, clamps and PMOS
sources as two 4 um fingers. LVS matched, because parallel fingers are merged before sizes are
compared. The extracted seven-unit slice then gave a centre-unit gain of 3.21 at tt against 4.56 for
the schematic, with the outputs 0.1 V higher and the array current 8 % lower (bench `slice_drawn` of
`signoff/preamp_array.toml` with the bias block, tt, 2026-12-20).

Cause: in the kit's models the threshold moves with finger width. At the same bias an 8u/1u NMOS
carried 40.5 uA and two 4u/1u fingers 34.4 uA; at 0.30 V gate-source a 20u/0.34u device carried
49 uA, two 10 um fingers 35.5 uA and four 5 um fingers 25.7 uA (single-device decks at tt). The
schematic sizes are single fingers, so the drawn devices were not the simulated ones.

Fix: every device is drawn as one finger of the schematic's width. The four input devices stand in
one row in the order M1 M2 M3 M4 between dummies, so the devices on each output (M1 and M4 on OUTN,
M2 and M3 on OUTP) share a centroid and a linear gradient leaves no offset. The extracted slice now
gives 4.56 at tt, equal to the schematic. A change of finger count in the schematic must come with
the same change in `layout/preamp_array.py`, which LVS alone will not catch.

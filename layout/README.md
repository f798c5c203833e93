# Preamp array layout

`preamp_array.py` draws the preamp unit of `cir/preamp.sp` with the kit's PCells, tiles it into the
seven-unit slice and the 65-unit array of `tools/netlists.py`, and writes `build/layout/preamp.gds`,
`preamp_slice7.gds` and `preamp_array.gds` (`make layout`). `schematics.py` writes the LVS schematics
of the two tiled levels, which are the generated netlists without their wire-load capacitors.
`plot.py` renders a cell to PNG. The sign-off configuration is `signoff/preamp_array.toml`.

![The seven-unit slice](../docs/preamp_slice7_layout.png)

## Unit

The unit is a tile of 17.0 x 155.5 um. From the bottom, it holds:

| region | contents |
|---|---|
| input row | M1 M2 M3 M4 (20u/0.34u, one finger each) between two shorted dummies of the same size |
| tail row | M5, M6 (8u/1u) |
| clamp row | M9, M10 (8u/0.5u) |
| p+ tap ring | around the NMOS rows, on VSSA |
| n-well | M7, M8 (8u/1u) and M11 (2u/0.13u) inside an n+ tap ring on VDDP |
| load row | R1, R2 (rppd 1u x 76u), 8.5 um apart at the same pitch across every tile |
| buses | VSSA, VDDP (3 um), VBN, VBP, EQB, INN, INP (1 um) on Metal4, abutting from tile to tile |
| caps | C1, C2 (cap_cmim 2.9 x 2.9 um), bottom plates to the outputs, top plates to the input buses |
| link row | the averaging resistors, drawn by the level above |

Every device is one finger of the schematic's width, because the kit's threshold moves with finger
width (`docs/notes/layout-finger-width.md`). The input devices stand in the order M1 M2 M3 M4, so the
two devices on OUTN (M1, M4) and the two on OUTP (M2, M3) share a centroid and a linear gradient
along the row adds no offset. Each net has its own vertical Metal3 trunk, and each device row its own
Metal2 track per net, so tracks of different nets never share a height. The script stops if two
tracks of different nets would touch.

## Slice and array

Units sit at one pitch of 17.0 um in one row with a dummy unit at each end. A dummy unit has every
device and resistor of a unit, shorted to VSSA (NMOS, resistors) or VDDP (PMOS), and no caps. The
link row carries two rppd links a tile (OUTP and OUTN) at the load row's pitch. Link k joins the
outputs of units k and k + 1. The links at both ends of the row are shorted dummies (under the dummy
units and the last unit), so every real link has real neighbours. In the array the first and last
links are 18.2 um long and the rest 13.5 um, as in the netlist. A link that would not leave its top
head below the via to the next unit starts lower: the end links start 1.4 um below the others, and
their implant stands 0.38 um from the loads' (0.31 um is the least).

## Ports

Every port is labelled in the top cell: RP<k>, RN<k> at the bottom end of the unit's REFP and REFN
trunks (Metal3), OUTP<k>, OUTN<k> at the top end of its output trunks (Metal3), and VHP, VHN, EQB,
VBN, VBP, VDDP, VSSA on the buses at the left edge (Metal4). The unit cell `preamp` uses the
subcircuit's own names.

## Results

From `signoff run signoff/preamp_array.toml` on 2026-12-20 (DRC by the kit's KLayout deck on one
thread, LVS and capacitance extraction by Magic and netgen). The whole run took 2 min 7 s, of which
DRC of the three cells about 1.5 min. Density and antenna rules were not run.

| cell | size (um) | area (um2) | DRC | LVS | wiring capacitance (fF) |
|---|---|---|---|---|---|
| preamp | 17.0 x 155.5 | 2,644 | clean | 15 devices, 11 ports match | 121 |
| preamp_slice7 | 153.0 x 155.5 | 23,792 | clean | 117 devices, 35 ports match | 968 |
| preamp_array | 1139.0 x 155.5 | 177,110 | clean | 1,103 devices, 267 ports match | 8,234 |

With the end links at 18.2 um (`signoff run signoff/preamp_array.toml` in a scratch copy on
2026-12-21, SIGNOFF PASS) the three cells are again DRC and LVS clean with the same device and port
counts; the array's wiring is 8,235 fF, and the outputs of units 0, 1, 63 and 64 lose at most 0.2 fF.

In the extracted array, the wiring adds 652 fF to VHP and 690 fF to VHN (against 120 fF each in the
netlist's wire-load estimate, which assumed a 700 um row), 741 fF to VBN, 601 fF to VBP, 497 fF to EQB
and about 25 fF to each output (8 fF estimated).

The row `slice_gain` runs `benches/slice_drawn.sp` on the extracted slice, with the tails and PMOS
sources biased by diode-connected kit devices from 40 uA and 25 uA bench currents, so that the
figure belongs to the drawn block alone. The centre unit's gain is 4.61 at tt, 5.62 at slow and 3.94
at fast, against at least 3.5 (extracted layout, no mismatch). With the schematic bias block in
place of the bench bias, the extracted slice gave 4.56 at tt, equal to the schematic.
The same bench with 20 fixed-seed mismatch samples at tt (`signoff sim ... --samples 20`) gave an
input-referred offset of the centre unit of 1.12 mV sigma on the extracted slice. The specification's
row uses 60 samples at every corner in the main configuration and was not run on the layout.

## Open

- The hold lines and supplies are extracted as capacitance only. VDDP and VSSA run 1.14 mm on 3 um
  of Metal4 and have not been checked for IR drop.
- Density fill is not drawn.
- The main configuration does not yet simulate the drawn slice; its `slice` bench still runs the
  schematic.

"""Draws the preamp unit, the seven-unit slice and the 65-unit array on IHP SG13G2.

Run inside KLayout so that the kit's PCell library is loaded:
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/preamp_array.py -rd out=build/layout
"""

import os

import pya

PITCH = 17.0
HEIGHT = 155.5
UNITS = 65
SLICE_UNITS = 7
LINK_LENGTH = 13.5
END_LINK_LENGTH = 18.2
LOAD_LENGTH = 76.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal3": (30, 2), "Metal4": (50, 2)}
TEXT = {"Metal3": (30, 25), "Metal4": (50, 25)}

# vertical metal3 trunks, one a net, the whole height of the unit where needed
TRUNK = {"OUTP": 1.6, "REFP": 2.65, "INP": 3.7, "S1": 4.75, "VSSA": 5.8, "VBN": 6.85, "EQB": 7.9,
         "VBP": 8.95, "VDDP": 10.0, "S2": 11.05, "INN": 12.1, "REFN": 13.15, "OUTN": 14.2}

# horizontal metal4 buses across every tile, abutting from unit to unit
BUS = {"VSSA": (60.0, 63.0), "VDDP": (64.0, 67.0), "VBN": (68.0, 69.0), "VBP": (69.8, 70.8),
       "EQB": (71.6, 72.6), "INN": (73.4, 74.4), "INP": (75.2, 76.2)}

# device rows: (kind, w, l, fingers, drain, gate, source, gate side); None marks a dummy.
# Every device is one finger as in the schematic: the kit's threshold moves with finger width, so
# split fingers would not be the simulated device (two 10 um halves carry 28 % less current).
PAIR = ("nmos", 20, 0.34, 1)
ROWS = [
    # the four input devices in the order M1 M2 M3 M4 between dummies: the devices on each output
    # (M1 and M4, M2 and M3) share a centroid, so a linear gradient leaves no offset
    {"y": 1.8, "height": 20.0, "x": [2.5 + 2.2 * i for i in range(6)],
     "levels": {"S1": 2.0, "OUTN": 7.0, "OUTP": 12.0, "S2": 17.0},
     "devices": [None, (*PAIR, "OUTN", "INP", "S1", "top"), (*PAIR, "OUTP", "REFP", "S1", "bottom"),
                 (*PAIR, "OUTP", "INN", "S2", "top"), (*PAIR, "OUTN", "REFN", "S2", "bottom"), None]},
    # tails
    {"y": 23.4, "height": 8.0, "x": [3.5, 8.5], "levels": {"VSSA": 1.0, "S1": 3.5, "S2": 6.0},
     "devices": [("nmos", 8, 1, 1, "S1", "VBN", "VSSA", "top"), ("nmos", 8, 1, 1, "S2", "VBN", "VSSA", "top")]},
    # clamps
    {"y": 33.0, "height": 8.0, "x": [3.5, 9.0], "levels": {"VDDP": 1.0, "OUTP": 3.5, "OUTN": 6.0},
     "devices": [("nmos", 8, 0.5, 1, "VDDP", "OUTN", "OUTP", "top"), ("nmos", 8, 0.5, 1, "VDDP", "OUTP", "OUTN", "bottom")]},
    # pmos sources and equalizer
    {"y": 45.2, "height": 8.0, "x": [3.5, 8.0, 12.5], "levels": {"OUTP": 0.5, "OUTN": 1.5, "VDDP": 5.0},
     "devices": [("pmos", 8, 1, 1, "OUTP", "VBP", "VDDP", "top"), ("pmos", 8, 1, 1, "OUTN", "VBP", "VDDP", "top"),
                 ("pmos", 2, 0.13, 1, "OUTP", "EQB", "OUTN", "bottom")]},
]
PTAP_RING = (0.2, 0.2, PITCH - 0.2, 42.8)
NTAP_RING = (0.3, 43.6, PITCH - 0.3, 55.0)
NWELL = (0.0, 43.3, PITCH, 55.3)
RING_WIDTH = 0.5

LOAD_Y = 57.0
LOAD_X = {"OUTP": 6.5, "OUTN": 15.0}
LINK_Y = 136.0
LINK_TOP = {"OUTP": 153.4, "OUTN": 154.4}
# a link's body starts at LINK_Y, or lower if it would end above LINK_BODY_TOP, where its top head still
# leaves the lower rise's via1 clear of its contacts; it starts no lower than LINK_BODY_FLOOR, where the
# heads' pSD and EXTBlock (0.61 um past the body) keep 0.31 um from the loads'
LINK_BODY_TOP = LINK_TOP["OUTP"] - 0.6
LINK_BODY_FLOOR = LOAD_Y + LOAD_LENGTH + 0.61 + 0.31 + 0.61
CAPS = {"OUTP": ("INP", 3.0, "left"), "OUTN": ("INN", 9.5, "right")}
CAP_Y = 80.0
CAP_SIDE = 2.9


class Sheet:
    """Shapes of one cell, in um."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x0, y0, x1, y1, spec=None):
        index = self.layout.layer(*(spec or LAYERS[layer]))
        self.cell.shapes(index).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via(self, level, x, y, lower_pad=0.29, upper_pad=0.29):
        """A via from metal level to level + 1 (1 = metal1 to metal2)."""
        self.square(f"Via{level}", x, y, 0.19)
        self.square(f"Metal{level}", x, y, lower_pad)
        self.square(f"Metal{level + 1}", x, y, upper_pad)

    def label(self, layer, text, x, y):
        self.box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1, PIN[layer])
        index = self.layout.layer(*TEXT[layer])
        self.cell.shapes(index).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    def place(self, child, x, y):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(pya.DVector(x, y))))


class Kit:
    """The kit's PCells, made one at a time and kept by their parameters."""

    def __init__(self, layout):
        self.layout, self.made = layout, {}

    def cell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.made:
            cell = self.layout.create_cell(name, "SG13_dev", parameters)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name}: is KLAYOUT_PATH set to the kit's klayout folder?")
            self.made[key] = cell
        return self.made[key]

    def mos(self, kind, width, length, fingers):
        return self.cell(kind, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))

    def rppd(self, length):
        return self.cell("rppd", w="1u", l=f"{length:g}u", b="0")

    def cmim(self):
        return self.cell("cmim", w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")


def shapes(cell, layer):
    """Boxes of one layer in a PCell, without repeats."""
    index = cell.layout().find_layer(*LAYERS[layer])
    if index is None:
        return []
    return sorted({(b.left, b.bottom, b.right, b.top) for b in (s.dbbox() for s in cell.shapes(index).each())})


class Unit:
    """One preamp unit. A dummy keeps the geometry and ties every device to a rail."""

    def __init__(self, kit, name, dummy):
        self.kit, self.dummy = kit, dummy
        self.cell = kit.layout.create_cell(name)
        self.sheet = Sheet(kit.layout, self.cell)
        self.trunk_y = {net: [] for net in TRUNK}

    def net(self, name, kind="nmos"):
        if not self.dummy:
            return name
        return "VDDP" if kind == "pmos" else "VSSA"

    def draw(self):
        for row in ROWS:
            self.row(row)
        self.rings()
        self.loads()
        if not self.dummy:
            self.caps()
        self.buses()
        self.trunks()
        return self.cell

    def row(self, row):
        y0, height = row["y"], row["height"]
        tracks = {}
        gate_y = {"top": y0 + height + 0.4, "bottom": y0 - 0.4}
        for x, device in zip(row["x"], row["devices"]):
            if device is None:
                self.edge_dummy(x, y0, height)
                continue
            kind, width, length, fingers, drain, gate, source, side = device
            cell = self.kit.mos(kind, width, length, fingers)
            self.sheet.place(cell, x, y0)
            strips = [(x + (a + c) / 2) for a, _, c, _ in shapes(cell, "Metal1")]
            for i, strip in enumerate(strips):
                net = self.net(source if i % 2 == 0 else drain, kind)
                level = y0 + row["levels"][source if i % 2 == 0 else drain]
                self.sheet.via(1, strip, level)
                tracks.setdefault((net, level), []).append(strip)
            centre = self.gate_strap(cell, x, y0, height, side, kind)
            self.sheet.via(1, centre, gate_y[side], lower_pad=0.26)
            tracks.setdefault((self.net(gate, kind), gate_y[side]), []).append(centre)
        drawn = []
        for (net, y), xs in tracks.items():
            xs = xs + [TRUNK[net]]
            for other, other_y, low, high in drawn:
                if other != net and abs(other_y - y) < 0.51 and min(xs) < high + 0.51 and max(xs) > low - 0.51:
                    raise ValueError(f"metal2 tracks of {net} and {other} cross at y = {y:g} um")
            drawn.append((net, y, min(xs), max(xs)))
            self.sheet.box("Metal2", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
            self.sheet.via(2, TRUNK[net], y)
            self.trunk_y[net].append(y)

    def gate_strap(self, cell, x, y0, height, side, kind):
        """Poly strap joining the fingers outside the active area, with one contact in its middle."""
        gates = shapes(cell, "GatPoly")
        left, right = x + gates[0][0], x + gates[-1][2]
        centre = (left + right) / 2
        if right - left < 0.3:
            left, right = centre - 0.15, centre + 0.15
        if side == "top":
            y_strap, y_contact = (y0 + height + 0.18, y0 + height + 0.6), y0 + height + 0.4
        else:
            y_strap, y_contact = (y0 - 0.6, y0 - 0.18), y0 - 0.4
        self.sheet.box("GatPoly", left, y_strap[0], right, y_strap[1])
        self.sheet.square("Cont", centre, y_contact, 0.16)
        self.sheet.box("Metal1", centre - 0.2, y_contact - 0.13, centre + 0.2, y_contact + 0.13)
        if kind == "pmos":
            self.sheet.box("pSD", left - 0.2, y_strap[0] - 0.1, right + 0.2, y_strap[1] + 0.1)
        return centre

    def edge_dummy(self, x, y0, height):
        """An input-pair dummy: gate, drain and source on one metal1 bar joined to the guard ring."""
        cell = self.kit.mos(*PAIR)
        self.sheet.place(cell, x, y0)
        strips = shapes(cell, "Metal1")
        self.gate_strap(cell, x, y0, height, "top", "nmos")
        top = y0 + height + 0.53
        for a, _, c, _ in strips:
            self.sheet.box("Metal1", x + a, y0 + height - 0.1, x + c, top)
        ring_left, ring_right = PTAP_RING[0] + RING_WIDTH / 2, PTAP_RING[2] - RING_WIDTH / 2
        ring = ring_left if x < PITCH / 2 else ring_right
        span = [x + strips[0][0], x + strips[-1][2], ring]
        self.sheet.box("Metal1", min(span), top - 0.26, max(span), top)

    def ring(self, box, implant):
        """A tap ring: active, implant, contacts every 0.36 um, metal1."""
        x0, y0, x1, y1 = box
        w = RING_WIDTH
        sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]
        for a, b, c, d in sides:
            self.sheet.box("Activ", a, b, c, d)
            self.sheet.box("Metal1", a, b, c, d)
            if implant:
                # out to the tile's edges, so that the implants of neighbouring units merge
                left = 0 if c - a > d - b or a < PITCH / 2 else a - 0.1
                right = PITCH if c - a > d - b or a > PITCH / 2 else c + 0.1
                self.sheet.box(implant, left, b - 0.1, right, d + 0.1)
            # the sides leave the corners to the top and bottom, so contacts never merge into bars
            horizontal = c - a > d - b
            first, last = (a, c) if horizontal else (b + w + 0.1, d - w - 0.1)
            count = int((last - first - 0.34) / 0.36) + 1
            start = first + (last - first - (count - 1) * 0.36) / 2
            for i in range(count):
                if horizontal:
                    self.sheet.square("Cont", start + 0.36 * i, (b + d) / 2, 0.16)
                else:
                    self.sheet.square("Cont", (a + c) / 2, start + 0.36 * i, 0.16)

    def rings(self):
        self.ring(PTAP_RING, "pSD")
        self.ring(NTAP_RING, None)
        self.sheet.box("NWell", *NWELL)
        for net, box in (("VSSA", PTAP_RING), ("VDDP", NTAP_RING)):
            for y in (box[1] + RING_WIDTH / 2, box[3] - RING_WIDTH / 2):
                self.sheet.via(1, TRUNK[net], y, upper_pad=0.4)
                self.sheet.via(2, TRUNK[net], y, lower_pad=0.4)
                self.trunk_y[net].append(y)

    def loads(self):
        cell = self.kit.rppd(LOAD_LENGTH)
        for out, x in LOAD_X.items():
            self.sheet.place(cell, x, LOAD_Y)
            bottom, top = LOAD_Y - 0.28, LOAD_Y + LOAD_LENGTH + 0.28
            for y, net in ((bottom, self.net("VDDP")), (top, self.net(out))):
                self.stub(x + 0.5, y, net)

    def stub(self, x, y, net):
        self.sheet.via(1, x, y)
        self.sheet.box("Metal2", min(x, TRUNK[net]) - 0.15, y - 0.15, max(x, TRUNK[net]) + 0.15, y + 0.15)
        self.sheet.via(2, TRUNK[net], y)
        self.trunk_y[net].append(y)

    def caps(self):
        """Neutralization caps: bottom plate (metal5) to the output, top plate to the input bus."""
        cell = self.kit.cmim()
        for out, (gate, x, side) in CAPS.items():
            self.sheet.place(cell, x, CAP_Y)
            y = CAP_Y + CAP_SIDE / 2
            via_x = x - 0.3 if side == "left" else x + CAP_SIDE + 0.3
            self.sheet.via(3, TRUNK[out], y, upper_pad=0.4)
            self.sheet.box("Metal4", min(via_x, TRUNK[out]) - 0.2, y - 0.2, max(via_x, TRUNK[out]) + 0.2, y + 0.2)
            self.sheet.via(4, via_x, y, lower_pad=0.4)
            self.trunk_y[out].append(y)
            strap = x + CAP_SIDE / 2
            landing = sum(BUS[gate]) / 2
            self.sheet.box("TopMetal1", strap - 0.82, landing - 0.82, strap + 0.82, CAP_Y + 0.5)
            self.sheet.square("TopVia1", strap, landing, 0.42)
            self.sheet.square("Metal5", strap, landing, 0.62)
            self.sheet.via(4, strap, landing, upper_pad=0.62)

    def buses(self):
        for net, (y0, y1) in BUS.items():
            self.sheet.box("Metal4", 0, y0, PITCH, y1)
            if self.dummy and net not in ("VSSA", "VDDP"):
                continue
            y = (y0 + y1) / 2
            self.sheet.via(3, TRUNK[net], y, upper_pad=0.4)
            self.trunk_y[net].append(y)

    def trunks(self):
        if not self.dummy:
            for net in ("REFP", "REFN"):
                self.trunk_y[net].append(0.0)
            for net in ("OUTP", "OUTN"):
                self.trunk_y[net].append(HEIGHT)
        # the dummy links of the row ends tie to this trunk
        self.trunk_y["VSSA"].append(LINK_Y - 0.28)
        for net, ys in self.trunk_y.items():
            if ys:
                bottom = 0.0 if min(ys) == 0.0 else min(ys) - 0.2
                top = HEIGHT if max(ys) == HEIGHT else max(ys) + 0.2
                self.sheet.box("Metal3", TRUNK[net] - 0.15, bottom, TRUNK[net] + 0.15, top)


def link_cell(kit, length, dummy):
    """The averaging resistors from this unit's outputs to the next unit's, or a shorted pair of dummies."""
    name = "link_dummy" if dummy else f"link_{length:g}".replace(".", "p")
    cell = kit.layout.create_cell(name)
    sheet = Sheet(kit.layout, cell)
    resistor = kit.rppd(length)
    base = min(LINK_Y, LINK_BODY_TOP - length)
    if base < LINK_BODY_FLOOR:
        raise ValueError(f"a link of {length:g} um does not fit the link row above the loads")
    bottom, top = base - 0.28, base + length + 0.28
    for out, x in LOAD_X.items():
        sheet.place(resistor, x, base)
        centre = x + 0.5
        if dummy:
            # both heads on one metal1 loop beside the body, then to ground
            sheet.box("Metal1", x + 0.9, bottom - 0.15, x + 1.5, bottom + 0.15)
            sheet.box("Metal1", x + 0.9, top - 0.15, x + 1.5, top + 0.15)
            sheet.box("Metal1", x + 1.2, bottom - 0.15, x + 1.5, top + 0.15)
            net = "VSSA"
        else:
            net = out
            rise = LINK_TOP[out]
            sheet.box("Metal1", x + 0.02, top - 0.15, x + 0.98, rise + 0.15)
            sheet.via(1, centre, rise)
            far = PITCH + TRUNK[out]
            sheet.box("Metal2", centre - 0.15, rise - 0.15, far + 0.15, rise + 0.15)
            sheet.via(2, far, rise)
        sheet.via(1, centre, bottom)
        sheet.box("Metal2", min(centre, TRUNK[net]) - 0.15, bottom - 0.15, max(centre, TRUNK[net]) + 0.15, bottom + 0.15)
        sheet.via(2, TRUNK[net], bottom)
    return cell


def label_unit(sheet, x, names):
    """Port labels of one unit at its tile origin x; names maps unit ports to top-level names."""
    for port in ("REFP", "REFN"):
        if port in names:
            sheet.label("Metal3", names[port], x + TRUNK[port], 0.25)
    for port in ("OUTP", "OUTN"):
        if port in names:
            sheet.label("Metal3", names[port], x + TRUNK[port], HEIGHT - 0.25)


def label_buses(sheet, names):
    for net, (y0, y1) in BUS.items():
        sheet.label("Metal4", names[net], 0.5, (y0 + y1) / 2)


def row_cell(kit, name, count, unit, dummy_unit, links, dummy_link, prefixes):
    """Units at one pitch between two dummy units, links between like outputs, dummy links at the row ends."""
    cell = kit.layout.create_cell(name)
    sheet = Sheet(kit.layout, cell)
    for tile in range(count + 2):
        x = tile * PITCH
        inner = 0 < tile <= count
        sheet.place(unit if inner else dummy_unit, x, 0)
        k = tile - 1
        sheet.place(links[k] if inner and k < count - 1 else dummy_link, x, 0)
        if inner:
            names = {"REFP": f"RP{k}", "REFN": f"RN{k}", "OUTP": f"OUTP{k}", "OUTN": f"OUTN{k}"}
            label_unit(sheet, x, names)
    label_buses(sheet, prefixes)
    return cell


def build(out):
    layout = pya.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    unit = Unit(kit, "preamp_unit", dummy=False).draw()
    dummy_unit = Unit(kit, "preamp_dummy", dummy=True).draw()
    plain = link_cell(kit, LINK_LENGTH, dummy=False)
    end = link_cell(kit, END_LINK_LENGTH, dummy=False)
    dummy_link = link_cell(kit, LINK_LENGTH, dummy=True)

    top_names = {"INP": "VHP", "INN": "VHN", "VBN": "VBN", "VBP": "VBP", "EQB": "EQB", "VDDP": "VDDP", "VSSA": "VSSA"}
    preamp = layout.create_cell("preamp")
    sheet = Sheet(layout, preamp)
    sheet.place(unit, 0, 0)
    label_unit(sheet, 0, {port: port for port in ("REFP", "REFN", "OUTP", "OUTN")})
    label_buses(sheet, {net: net for net in BUS})

    slice7 = row_cell(kit, "preamp_slice7", SLICE_UNITS, unit, dummy_unit, [plain] * (SLICE_UNITS - 1), dummy_link, top_names)
    links = [end if k in (0, UNITS - 2) else plain for k in range(UNITS - 1)]
    array = row_cell(kit, "preamp_array", UNITS, unit, dummy_unit, links, dummy_link, top_names)

    os.makedirs(out, exist_ok=True)
    for top in (preamp, slice7, array):
        options = pya.SaveLayoutOptions()
        options.select_cell(top.cell_index())
        layout.write(f"{out}/{top.name}.gds", options)
        print(f"{out}/{top.name}.gds: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


build(globals().get("out", "build/layout"))

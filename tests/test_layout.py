import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import schematics  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout"
BUS_PORTS = {"VHP", "VHN", "EQB", "VBN", "VBP", "VDDP", "VSSA"}


def draw(folder, kit=KIT):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not installed"
    environment = dict(os.environ, KLAYOUT_PATH=str(kit))
    return subprocess.run([klayout, "-zz", "-r", str(ROOT / "layout" / "preamp_array.py"), "-rd", f"out={folder}"],
                          capture_output=True, text=True, env=environment, timeout=300)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    result = draw(folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def read(folder, name):
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    top = layout.top_cells()
    assert [cell.name for cell in top] == [name]
    return layout, top[0]


def children(cell):
    counts = {}
    for instance in cell.each_inst():
        name = instance.cell.name
        counts[name] = counts.get(name, 0) + 1
    return counts


def labels(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.add(shape.text.string)
    return found


def unit_ports(units):
    return {f"{kind}{k}" for k in range(units) for kind in ("RP", "RN", "OUTP", "OUTN")}


def test_unit_has_its_ports(drawn):
    layout, top = read(drawn, "preamp")
    assert children(top) == {"preamp_unit": 1}
    assert labels(layout, top) == {"INP", "INN", "REFP", "REFN", "OUTP", "OUTN", "EQB", "VBN", "VBP", "VDDP", "VSSA"}


def test_unit_devices(drawn):
    layout, top = read(drawn, "preamp")
    unit = layout.cell("preamp_unit")
    kinds = {}
    for instance in unit.each_inst():
        kinds[instance.cell.basic_name()] = kinds.get(instance.cell.basic_name(), 0) + 1
    # four input devices and two dummies, two tails, two clamps; three pmos; two loads; two caps
    assert kinds == {"nmos": 10, "pmos": 3, "rppd": 2, "cmim": 2}


def test_slice_tiles_and_ports(drawn):
    layout, top = read(drawn, "preamp_slice7")
    assert children(top) == {"preamp_unit": 7, "preamp_dummy": 2, "link_13p5": 6, "link_dummy": 3}
    assert labels(layout, top) == unit_ports(7) | BUS_PORTS


def test_array_tiles_and_ports(drawn):
    layout, top = read(drawn, "preamp_array")
    assert children(top) == {"preamp_unit": 65, "preamp_dummy": 2, "link_13p5": 62, "link_18p2": 2, "link_dummy": 3}
    assert labels(layout, top) == unit_ports(65) | BUS_PORTS


def test_units_at_one_pitch(drawn):
    layout, top = read(drawn, "preamp_array")
    xs = sorted(instance.dcplx_trans.disp.x for instance in top.each_inst() if instance.cell.name.startswith("preamp"))
    steps = {round(b - a, 3) for a, b in zip(xs, xs[1:])}
    assert steps == {17.0}


def test_end_links_are_the_long_ones(drawn):
    layout, top = read(drawn, "preamp_array")
    places = sorted((instance.dcplx_trans.disp.x, instance.cell.name) for instance in top.each_inst()
                    if instance.cell.name.startswith("link"))
    names = [name for _, name in places]
    assert names[0] == names[-2] == names[-1] == "link_dummy"
    assert names[1] == names[64] == "link_18p2"
    assert set(names[2:64]) == {"link_13p5"}


def test_wrong_kit_fails(tmp_path):
    result = draw(tmp_path, kit=tmp_path / "nokit")
    assert result.returncode != 0
    assert not list(tmp_path.glob("*.gds"))


def test_schematic_drops_only_wire_loads():
    text = (".subckt s A B VSSA\nXU0 A B VSSA preamp\nXRAP0 A B VSSA rppd w=1u l=13.5u\n"
            "XCWOP0 A VSSA cparasitic c=8f\n.ends s\n")
    kept = schematics.without_wire_loads(text, "case")
    assert "cparasitic" not in kept
    assert "XRAP0 A B VSSA rppd" in kept and "XU0 A B VSSA preamp" in kept


def test_schematic_without_subckt_fails():
    with pytest.raises(ValueError, match="no .subckt"):
        schematics.without_wire_loads("XU0 A B preamp\n", "garbled")

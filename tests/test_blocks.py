import numpy as np
import pytest

from cieflax import blocks

UNIT = """.subckt preamp INP INN REFP REFN OUTP OUTN EQB VBN VBP VDDP VSSA
XM1 OUTN INP S1 VSSA sg13_lv_nmos w=20u l=0.34u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM7 OUTP VBP VDDP VDDP sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XR1 VDDP OUTP VSSA rppd w=1u l=76u
.ends preamp"""


def test_spice_numbers_and_figures():
    assert blocks.spice_number("13.5u") == pytest.approx(13.5e-6)
    assert blocks.spice_number("1meg") == pytest.approx(1e6)
    assert blocks.spice_number("2.2E-3") == pytest.approx(2.2e-3)
    with pytest.raises(ValueError):
        blocks.spice_number("abc")
    found = blocks.figures("gm = 4.7e-4\n  gnode = 1.0E-04\nnot = a figure\ngm = 5e-4\n")
    assert found == {"gm": 5e-4, "gnode": 1e-4}


def test_perturbed_copies_change_one_device_only():
    lines = UNIT.splitlines()
    name, copy = blocks.perturbed(lines, "XM1", "vth", 1e-3)
    assert name == "preamp_XM1_vth"
    assert copy[0].split()[1] == name
    assert "VXM1_PERTURB INP XM1_GATE dc 0.001" in copy
    assert any(line.startswith("XM1 OUTN XM1_GATE S1 VSSA") for line in copy)
    assert lines[2] in copy and lines[3] in copy
    _, wider = blocks.perturbed(lines, "XM7", "w", 0.01)
    assert "w=8.08e-06" in wider[2] and "l=1u" in wider[2]
    _, longer = blocks.perturbed(lines, "XR1", "l", 0.01)
    assert "l=7.676e-05" in longer[3]
    with pytest.raises(ValueError):
        blocks.perturbed(lines, "XM9", "vth", 1e-3)
    with pytest.raises(ValueError):
        blocks.perturbed(lines, "XR1", "vth", 1e-3)
    found = blocks.devices(lines)
    assert [entry[:2] for entry in found] == [("XM1", "nmos"), ("XM7", "pmos"), ("XR1", "rppd")]
    assert np.allclose([entry[2:] for entry in found], [(20.0, 0.34), (8.0, 1.0), (1.0, 76.0)])


def test_mismatch_sigmas_follow_the_kit_coefficients():
    kit = {"nmos_delvto": 0.0039, "nmos_factuo": 0.005, "nmos_dw": 4e-9, "nmos_dl": 2e-9,
           "rppd_rsh": 1.5, "rppd_w": 0.01, "rppd_l": 0.01}
    small, large = blocks.mos_sigmas("nmos", 1.0, 1.0, kit), blocks.mos_sigmas("nmos", 4.0, 1.0, kit)
    assert small["vth"] == pytest.approx(3.9e-3) and large["vth"] == pytest.approx(1.95e-3)
    assert small["l"] == pytest.approx(2e-3) and large["w"] < small["w"]
    assert blocks.rppd_sigma(10, 0.7, kit) == pytest.approx(
        np.sqrt(0.015 ** 2 / (10.006 * 0.7) + 0.01 ** 2 / 0.7 / 10.006 ** 2 + 0.01 ** 2 / 10.006 / 0.49))


def test_kit_coefficients_are_read_and_a_missing_one_fails(tmp_path):
    models = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    mos = "".join(f".param sg13g2_lv_{kind}_{name}_mm = {value}\n" for kind in ("nmos", "pmos")
                  for name, value in (("delvto", "0.0039"), ("factuo", "0.005"), ("dw", "4e-9"), ("dl", "2e-9")))
    (models / "sg13g2_moslv_mismatch.lib").write_text(mos)
    (models / "resistors_mod_mismatch.lib").write_text(".subckt rppd 1 2 bn\n+smm_rsh=1.5\n+smm_w=0.01\n+smm_l=0.01\n.ends rppd\n")
    found = blocks.kit_mismatch(tmp_path)
    assert found["nmos_delvto"] == 0.0039 and found["rppd_rsh"] == 1.5
    (models / "resistors_mod_mismatch.lib").write_text(".subckt rppd 1 2 bn\n+smm_rsh=1.5\n.ends rppd\n")
    with pytest.raises(ValueError):
        blocks.kit_mismatch(tmp_path)


def array_text(skip=None, length=13.5):
    lines = [".subckt preamp_array VHP VHN EQB VDDP VSSA"]
    for side in "PN":
        for k in range(64):
            if (side, k) != skip:
                lines.append(f"X{side}{k} OUT{side}{k + 1} OUT{side}{k} VSSA rppd l={length}u w=1u b=0")
    lines += ["Cw1 VHP EQB 7f", "Cw2 EQB VHN 80f", "Cw3 VHN VHP 100f", "Cw4 VHP XU1/S1 2f", "Cw5 VHP VSSA 3f"]
    lines.append(".ends preamp_array")
    return "\n".join(lines)


def test_links_and_hold_line_couplings_of_an_extracted_array():
    links = blocks.array_links(array_text())
    assert links[("P", 0)] == (1.0, 13.5) and links[("N", 63)] == (1.0, 13.5) and len(links) == 128
    with pytest.raises(ValueError):
        blocks.array_links(array_text(skip=("N", 40)))
    couplings = blocks.hold_line_couplings(array_text(), {"VHP", "VHN", "EQB", "VDDP", "VSSA"})
    assert couplings[("VHP", "EQB")] == pytest.approx(7e-15)
    assert couplings[("VHN", "EQB")] == pytest.approx(80e-15)
    assert couplings[("VHP", "VHN")] == pytest.approx(100e-15)
    assert couplings[("VHP", "VSSA")] == pytest.approx(5e-15)  # the unit-internal net is taken as VSSA
    with pytest.raises(ValueError):
        blocks.hold_line_couplings(".subckt x A\nR1 A 0 1\n.ends x", {"A"})


def test_hold_samples_read_a_known_exponential_track():
    period, first, tau, delay = 5e-9, 2.5e-9, 150e-12, 0.5e-9
    edges = first + period * np.arange(4)
    time = np.arange(0, 25e-9, 1e-12)
    clock = np.zeros_like(time)
    levels = [-0.3, -0.3, 0.3, 0.3]
    value = np.full_like(time, -0.3)
    clock[time < edges[0]] = 1.2
    for n, edge in enumerate(edges):
        tracking = (time > edge + period / 2 + delay) & (time < edge + period)
        clock[tracking] = 1.2
        if n == 1:
            start = edge + period / 2 + delay
            inside = time >= start
            value[inside] = np.where(time[inside] < edge + period, 0.3 - 0.6 * np.exp(-(time[inside] - start) / tau),
                                     0.3 - 0.6 * np.exp(-(edge + period - start) / tau))
    latch_clock = np.zeros_like(time)
    for edge in edges:
        latch_clock[(time > edge + period / 2 + 0.2e-9) & (time < edge + period - 0.1e-9)] = 1.2
    found = blocks.hold_samples(time, value, clock, latch_clock, edges, 1.2, 1.2)
    assert found["tau"] == pytest.approx(tau, rel=0.02)
    assert found["window"] == pytest.approx(period / 2 - delay, abs=2e-12)
    assert found["held"][1] == pytest.approx(-0.3) and found["held"][2] == pytest.approx(0.3, abs=1e-3)
    with pytest.raises(RuntimeError):
        blocks.hold_samples(time, value, np.zeros_like(time), latch_clock, edges, 1.2, 1.2)


def test_a_deck_that_prints_no_wanted_figure_fails(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* empty\n")
    netlist.write_text("* empty\n")
    corner = {"header": header, "netlist": netlist, "folder": tmp_path, "vdd": 1.2, "vddd": 1.2}
    body = "r1 a 0 1k\nv1 a 0 1\n.control\nop\nlet current = -i(v1)\necho \"current = $&current\"\n.endc\n"
    found, _ = blocks.run("probe", body, corner, ["current"])
    assert found["current"] == pytest.approx(1e-3)
    with pytest.raises(RuntimeError):
        blocks.run("probe_missing", body, corner, ["voltage"])
    with pytest.raises(RuntimeError):
        blocks.run("probe_dropped", "r1 a 0\nv1 a 0 1\n.control\nop\n.endc\n", corner, [])
    with pytest.raises(RuntimeError):
        blocks.run("probe_broken", "r1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = v(b)\n.endc\n", corner, [])

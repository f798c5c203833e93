import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# timing

def test_negative_setup_slack_reads_negative():
    assert flow.parse_worst_slack(case("flow_timing_slow.rpt")) == (-0.1234, 0.21)
    assert flow.parse_worst_slack(case("flow_timing_fast.rpt")) == (0.5, -0.015)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_is_picked_in_either_order(order):
    read = {"slow": flow.parse_worst_slack(case("flow_timing_slow.rpt")),
            "fast": flow.parse_worst_slack(case("flow_timing_fast.rpt"))}
    slacks = {corner: read[corner] for corner in order}
    assert flow.worst_over_corners(slacks) == ((-0.1234, "slow"), (-0.015, "fast"))


def test_worst_corner_of_equal_signs_is_the_smaller():
    slacks = {"fast": (0.8, 0.05), "slow": (0.3, 0.4)}
    assert flow.worst_over_corners(slacks) == ((0.3, "slow"), (0.05, "fast"))
    assert flow.worst_over_corners(dict(reversed(slacks.items()))) == ((0.3, "slow"), (0.05, "fast"))


@pytest.mark.parametrize("text", ["worst slack max 0.5\n", "worst slack max 0.5\nworst slack min\n",
                                  "worst slack max 0.5\nworst slack min 0.1\nworst slack min 0.2\n",
                                  "worst slack max 0.5\nworst slack min nan\n", "No paths found.\n", ""])
def test_garbled_slack_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_worst_slack(text)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners({})


def test_period_and_the_smaller_derate_are_read_back():
    assert flow.parse_applied_sdc(case("flow_applied.sdc")) == (4.0, 3.0)


def test_derate_on_cell_and_net_delays_apart():
    text = ("create_clock -name clk -period 5.0000 [get_ports {clk}]\n"
            "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -early -net_delay 0.9000\n"
            "set_timing_derate -late -cell_delay 1.0500\nset_timing_derate -late -net_delay 1.0800\n")
    assert flow.parse_applied_sdc(text) == (5.0, 5.0)


@pytest.mark.parametrize("drop", ["set_timing_derate -early", "set_timing_derate -late", "create_clock"])
def test_missing_derate_or_clock_fails(drop):
    text = "\n".join(line for line in case("flow_applied.sdc").splitlines() if not line.startswith(drop))
    with pytest.raises(flow.FlowError):
        flow.parse_applied_sdc(text)


def test_derate_of_the_data_paths_alone_does_not_count():
    text = case("flow_applied.sdc").replace("set_timing_derate -late 1.0500", "set_timing_derate -late -data 1.0500")
    with pytest.raises(flow.FlowError):
        flow.parse_applied_sdc(text)


# violations

def test_electrical_violators_are_counted():
    assert flow.parse_electrical(case("flow_electrical.rpt")) == 3
    assert flow.parse_electrical("") == 0
    with pytest.raises(flow.FlowError):
        flow.parse_electrical(case("flow_electrical.rpt") + "Error: unknown check type\n")


def test_route_violations_are_counted():
    assert flow.parse_route_drc(case("flow_route_drc.rpt")) == 3


def test_empty_route_report_is_a_clean_route():
    assert flow.parse_route_drc("") == 0


def test_garbled_route_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route_drc(case("flow_route_drc.rpt") + "[ERROR DRT-0305] net has no guide\n")


def test_antenna_count():
    assert flow.parse_antennas("antenna_nets 2\n") == 2
    for text in ("", "antenna_nets\n", "Found 0 net violations.\n"):
        with pytest.raises(flow.FlowError):
            flow.parse_antennas(text)


def test_klayout_items_are_counted_by_rule():
    assert flow.parse_lyrdb(case("flow_drc.lyrdb")) == {"M1.b": 2, "V1.c1": 1}


def test_truncated_klayout_report_fails():
    text = case("flow_drc.lyrdb")
    with pytest.raises(flow.FlowError):
        flow.parse_lyrdb(text[: len(text) // 2])
    with pytest.raises(flow.FlowError):
        flow.parse_lyrdb("<report-database><description/></report-database>")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")


# power and cells

def test_total_power_in_milliwatts():
    assert flow.parse_power(case("flow_power.rpt")) == pytest.approx(1.991392)


@pytest.mark.parametrize("old, new", [("unannotated     0", "unannotated     12"), ("vcd          1586", "vcd 0"),
                                      ("Total ", "Totals ")])
def test_power_without_full_activity_or_total_fails(old, new):
    with pytest.raises(flow.FlowError):
        flow.parse_power(case("flow_power.rpt").replace(old, new))


def test_cell_report():
    counts, pins, total = flow.parse_cells(case("flow_cells.rpt"))
    assert counts == {"sg13g2_dfrbpq_1": 3, "sg13g2_nand2_1": 5, "sg13g2_tiehi": 1}
    assert total == 9
    assert ("CLK", "clock") in pins["sg13g2_dfrbpq_1"]


def test_cell_report_that_does_not_add_up_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_cells(case("flow_cells.rpt").replace("total 9", "total 10"))
    with pytest.raises(flow.FlowError):
        flow.parse_cells(case("flow_cells.rpt").replace("cell sg13g2_nand2_1 5", "cell sg13g2_nand2_1"))


# stimulus and the netlist's codes

def test_sine_is_full_scale_and_coherent():
    codes = flow.sine_codes(2 * flow.RECORD_SAMPLES)
    assert min(codes) == 0 and max(codes) == 63
    assert codes[: flow.RECORD_SAMPLES] == codes[flow.RECORD_SAMPLES:]
    # 31 cycles in 64 samples: neighbours sit nearly half a cycle apart
    steps = [abs(codes[n] - codes[n - 1]) for n in range(1, flow.RECORD_SAMPLES)]
    assert sum(steps) / len(steps) > 35
    assert len(set(codes)) >= 48


def test_thermometer_sets_the_lines_below_the_code():
    assert flow.thermometer(0) == 0
    assert flow.thermometer(3) == 0b111
    assert flow.thermometer(63) == (1 << 63) - 1


def test_codes_must_follow_two_edges_late():
    expected = [5, 9, 40]
    assert flow.check_codes([0, 0, 5, 9, 40], expected) is None
    with pytest.raises(flow.FlowError):
        flow.check_codes([0, 5, 9, 40, 40], expected)
    with pytest.raises(flow.FlowError):
        flow.check_codes([0, 0, 5, 9], expected)


def test_garbled_output_line_fails():
    assert flow.parse_codes("d 5 0\nd 10 12\nVCD info: dumpfile opened\n") == [0, 12]
    with pytest.raises(flow.FlowError):
        flow.parse_codes("d 5 0\nd 10 x\n")


# leakage

def test_states_of_a_gate_and_of_a_register():
    _, pins, _ = flow.parse_cells(case("flow_cells.rpt"))
    nand = flow.cell_states("sg13g2_nand2_1", pins["sg13g2_nand2_1"])
    assert sorted((state["A"], state["B"]) for state in nand) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    register = flow.cell_states("sg13g2_dfrbpq_1", pins["sg13g2_dfrbpq_1"])
    assert len(register) == 4
    assert all(state["CLK"] == 0 and state["RESET_B"] == 1 for state in register)
    assert sorted((state["D"], state["="]) for state in register) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert flow.cell_states("sg13g2_tiehi", pins["sg13g2_tiehi"]) == [{}]


def test_register_without_a_storage_node_fails():
    with pytest.raises(flow.FlowError):
        flow.cell_states("sg13g2_dlhq_1", [("D", "input"), ("GATE", "clock"), ("Q", "output")])


def test_leakage_is_the_state_mean_times_the_count():
    currents = {"sg13g2_nand2_1": [1e-9, 3e-9, 2e-9, 6e-9], "sg13g2_dfrbpq_1": [10e-9, 30e-9]}
    counts = {"sg13g2_nand2_1": 5, "sg13g2_dfrbpq_1": 3}
    assert flow.leakage_total(currents, counts) == pytest.approx(5 * 3e-9 + 3 * 20e-9)


def test_leakage_of_a_cell_without_figures_fails():
    with pytest.raises(flow.FlowError):
        flow.leakage_total({"sg13g2_nand2_1": [1e-9]}, {"sg13g2_nand2_1": 5, "sg13g2_tiehi": 1})


def deck(counts_text="flow_cells.rpt"):
    counts, pins, _ = flow.parse_cells(case(counts_text))
    ports = {"sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
             "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"], "sg13g2_tiehi": ["L_HI", "VDD", "VSS"]}
    return flow.leakage_deck(counts, pins, ports, "fast", "models", "cells.spice")


def test_leakage_deck_drives_each_state_from_its_own_supply():
    text, probes = deck()
    assert len(probes) == 4 + 4 + 1
    assert ".lib models/cornerMOSlv.lib mos_ff" in text and ".temp 85" in text and ".param vddd=1.32" in text
    register = [line for line in text.splitlines() if line.endswith("sg13g2_dfrbpq_1")]
    # q, then clk low, and reset_b at the instance's own supply
    assert all(line.split()[2] == "0" and line.split()[4] == line.split()[5] for line in register)
    assert ".nodeset" in text and "v(x1.net5)=0" in text and "v(x3.net5)=1.32" in text


def test_supply_currents_are_read_with_the_stored_bits():
    _, probes = deck()
    log = []
    for name, source, q, stored in probes:
        log.append(f"i({source}) = -2.000000e-09")
        if q:
            log.append(f"v({q}) = {1.32 * stored:.6e}")
    currents = flow.cell_leakage(probes, flow.parse_operating_point("\n".join(log)), 1.32)
    assert currents["sg13g2_nand2_1"] == [2e-9] * 4
    assert len(currents["sg13g2_dfrbpq_1"]) == 4


def test_register_that_lost_its_bit_fails():
    _, probes = deck()
    log = []
    for name, source, q, stored in probes:
        log.append(f"i({source}) = -2.000000e-09")
        if q:
            log.append(f"v({q}) = 0.000000e+00")
    with pytest.raises(flow.FlowError):
        flow.cell_leakage(probes, flow.parse_operating_point("\n".join(log)), 1.32)


def test_missing_supply_current_fails():
    _, probes = deck()
    with pytest.raises(flow.FlowError):
        flow.cell_leakage(probes, flow.parse_operating_point("i(v1) = -2e-09\n"), 1.32)


# committed record

def test_record_error_is_the_largest_over_the_keys_in_either_direction():
    committed = {"power_mw": 2.0, "leakage_tt_ua": 1.0, "leakage_slow_ua": 0.1, "leakage_fast_ua": 4.0,
                 "leakage_fast_vddd_1p08_ua": 3.0, "cells": 400}
    fresh = dict(committed, leakage_slow_ua=0.106, cells=404)
    assert flow.record_error_pct(fresh, committed) == pytest.approx(6.0)
    assert flow.record_error_pct(dict(committed, power_mw=1.9), committed) == pytest.approx(5.0)
    assert flow.record_error_pct(committed, committed) == 0


def test_written_record_reads_back(tmp_path):
    figures = {"power_mw": 1.99, "leakage_tt_ua": 0.66, "leakage_slow_ua": 0.065, "leakage_fast_ua": 4.47,
               "leakage_fast_vddd_1p08_ua": 3.64, "cells": 469}
    path = tmp_path / "encoder_power.toml"
    flow.write_record(path, figures, "run of abc1234 in build/flow, 2026-12-22")
    assert path.read_text().startswith("# generated by")
    record = flow.read_record(path)
    assert flow.record_error_pct(figures, record) == pytest.approx(0, abs=1e-3)


def test_record_without_a_key_fails(tmp_path):
    path = tmp_path / "encoder_power.toml"
    path.write_text("power_mw = 1.0\ncells = 400\n")
    with pytest.raises(flow.FlowError):
        flow.read_record(path)
    with pytest.raises(flow.FlowError):
        flow.read_record(tmp_path / "absent.toml")


def test_committed_record_is_complete():
    record = flow.read_record()
    assert (ROOT / "rtl/encoder_power.toml").read_text().startswith("# generated by `make encoder-power`")
    assert all(record[key] > 0 for key in flow.RECORD_KEYS)


# tools

def test_missing_or_failing_tool_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run(["no-such-flow-tool"], tmp_path / "tool.log", cwd=tmp_path)
    with pytest.raises(flow.FlowError):
        flow.run(["false"], tmp_path / "tool.log", cwd=tmp_path)
    assert flow.run(["true"], tmp_path / "tool.log", cwd=tmp_path) == 0

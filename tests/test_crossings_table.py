import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings_table  # noqa: E402

CORNERS = ["hot", "cold"]


def write(folder, bench, corner, text):
    (folder / f"{bench}.{corner}.txt").write_text(text)


def test_figures_land_under_their_crossing(tmp_path):
    write(tmp_path, "preamp", "hot", "preamp hot: gain=3.7\n"
          "row preamp_gain, met on the schematic: 3.6859 (at least 3.5) at hot\n"
          "row preamp_low_supply, missed on the schematic: -31.8995 mV (at least 0) at hot vdd=1.08\n")
    write(tmp_path, "preamp", "cold", "row preamp_gain, met on the schematic: 5.55186 (at least 3.5) at cold; "
          "2 values from 5.5519 to 5.5519\n"
          "row preamp_low_supply, met on the schematic: 90.49 mV (at least 0) at cold vdd=1.08\n")
    table = crossings_table.read(tmp_path, ["preamp"], CORNERS)
    assert table[("preamp", "preamp_gain", "")]["hot"][0] == "3.6859"
    assert table[("preamp", "preamp_gain", "")]["cold"][0] == "5.55186"
    assert table[("preamp", "preamp_low_supply", "vdd=1.08")]["hot"][2] == "missed"
    text = crossings_table.markdown(table, CORNERS)
    assert "| preamp | preamp_gain | 3.686 | 5.552 | at least 3.5 |" in text
    assert "| preamp | preamp_low_supply (vdd=1.08) | -31.9 mV (missed) | 90.49 mV | at least 0 |" in text


def test_a_stopped_run_shows_as_no_figure(tmp_path):
    write(tmp_path, "latch", "hot", "row latch_power, met on the schematic: 1298 uW (at most 1500) at hot\n")
    write(tmp_path, "latch", "cold", "row latch_power, not measured: 1 of 1 runs gave no value: at cold, "
          "ngspice: Error: Transient op failed; see run.log\n")
    text = crossings_table.markdown(crossings_table.read(tmp_path, ["latch"], CORNERS), CORNERS)
    assert "| latch | latch_power | 1298 uW | none (ngspice stopped) | at most 1500 |" in text


def test_a_missing_output_fails(tmp_path):
    write(tmp_path, "bias", "hot", "row vbn_time_constant, met on the schematic: 4.2 ns (at most 5) at hot\n")
    with pytest.raises(SystemExit, match="missing"):
        crossings_table.read(tmp_path, ["bias"], CORNERS)


def test_an_output_without_rows_fails(tmp_path):
    for corner in CORNERS:
        write(tmp_path, "bias", corner, "signoff: error: no such bench\n")
    with pytest.raises(SystemExit, match="no row"):
        crossings_table.read(tmp_path, ["bias"], CORNERS)


def test_a_garbled_row_fails(tmp_path):
    write(tmp_path, "bias", "hot", "row vbn_time_constant, met on the schematic: four ns (at most 5) at hot\n")
    write(tmp_path, "bias", "cold", "row vbn_time_constant, met on the schematic: 4.2 ns (at most 5) at cold\n")
    with pytest.raises(SystemExit, match="cannot read"):
        crossings_table.read(tmp_path, ["bias"], CORNERS)


def test_a_row_of_another_crossing_fails(tmp_path):
    write(tmp_path, "bias", "hot", "row vbn_time_constant, met on the schematic: 4.2 ns (at most 5) at cold\n")
    write(tmp_path, "bias", "cold", "row vbn_time_constant, met on the schematic: 4.2 ns (at most 5) at cold\n")
    with pytest.raises(SystemExit, match="cannot read"):
        crossings_table.read(tmp_path, ["bias"], CORNERS)

import numpy as np
import pytest

from cieflax import testbench, trimcodes


def test_clock_jitter_is_one_picosecond_and_fixed():
    rising, falling = testbench.clock_edges(4000, seed=7)
    ideal = testbench.FIRST_EDGE + testbench.PERIOD * np.arange(4001)
    assert np.std(rising - ideal) == pytest.approx(1e-12, rel=0.05)
    assert np.mean(falling - rising) == pytest.approx(testbench.PERIOD / 2, abs=1e-13)
    again, _ = testbench.clock_edges(4000, seed=7)
    assert np.array_equal(rising, again)


def test_clock_pwl_rises_before_it_falls():
    text = testbench.clock_pwl(np.array([5e-9]), np.array([7.5e-9]), 1.2)
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0, 0, 1.2, 1.2, 0]
    assert times == sorted(times)
    assert times[2] - times[1] == pytest.approx(testbench.EDGE)


def test_sine_has_zero_phase_at_first_edge():
    words = testbench.sine(0.3, 31, 64).strip("sin()").split()
    amplitude, frequency, phase = float(words[1]), float(words[2]), float(words[5])
    assert amplitude == 0.3
    assert frequency == pytest.approx(96.875e6)
    at_edge = np.sin(2 * np.pi * frequency * testbench.FIRST_EDGE + np.radians(phase))
    assert at_edge == pytest.approx(0, abs=1e-9)


def test_ramp_passes_start_at_first_edge_and_climbs():
    words = [float(word) for word in testbench.ramp(-0.45, 0.45, 90).strip("pwl()").split()]
    assert words[3] == -0.45 and words[2] == pytest.approx(testbench.FIRST_EDGE)
    assert words[5] == 0.45 and words[4] == pytest.approx(testbench.FIRST_EDGE + 90 * testbench.PERIOD)


def pwl_values(text):
    words = [float(word) for word in text.strip("pwl()").split()]
    return np.array(words[0::2]), np.array(words[1::2])


def test_sampled_ramp_is_at_each_level_on_its_edge():
    levels = np.array([0.0, 0.01, 0.02, 0.5, 0.51, -0.3])
    times, values = pwl_values(testbench.sampled_ramp(levels))
    edges = testbench.FIRST_EDGE + testbench.PERIOD * np.arange(levels.size)
    assert np.all(np.diff(times) > 0)
    assert np.interp(edges, times, values) == pytest.approx(levels, abs=1e-12)
    # small steps ramp: halfway between two edges the input is halfway between their levels
    assert np.interp(edges[0] + testbench.PERIOD / 2, times, values) == pytest.approx(0.005)


def test_sampled_ramp_jumps_only_after_the_sample_is_held():
    levels = np.array([0.0, 0.01, 0.02, 0.5, 0.51, -0.3])
    times, values = pwl_values(testbench.sampled_ramp(levels))
    edges = testbench.FIRST_EDGE + testbench.PERIOD * np.arange(levels.size)
    for before, after in ((2, 3), (4, 5)):
        held = np.interp(edges[before] + np.array([0.1e-9, 0.9e-9]), times, values)
        assert held == pytest.approx([levels[before]] * 2, abs=1e-12)
        assert np.interp(edges[before] + 1e-9, times, values) == pytest.approx(levels[after])


@pytest.mark.parametrize("levels", [[0.1], [0.0, np.nan, 0.2], [[0.0, 0.1], [0.2, 0.3]]])
def test_sampled_ramp_rejects_bad_levels(levels):
    with pytest.raises(ValueError):
        testbench.sampled_ramp(np.array(levels))


def test_power_of_known_currents():
    time = np.linspace(0, 10e-9, 101)
    record = {"time": time, "i(vdda)": -np.full(101, 1e-3), "i(vddd)": -np.full(101, 2e-3),
              "i(vrefp)": -np.full(101, 1e-4), "i(vrefn)": np.full(101, 1e-4), "i(vbias)": -np.full(101, 5e-6)}
    corner = {"vdd": 1.2, "vddd": 1.0}
    expected = 1.2e-3 + 2e-3 + (testbench.VREFP - testbench.VREFN) * 1e-4 + 6e-6
    assert testbench.power(record, corner, 0, 10e-9) == pytest.approx(expected)


def test_power_needs_points_in_its_window():
    time = np.linspace(0, 1e-9, 5)
    record = {name: np.zeros(5) for name in ("i(vdda)", "i(vddd)", "i(vrefp)", "i(vrefn)", "i(vbias)")} | {"time": time}
    with pytest.raises(SystemExit):
        testbench.power(record, {"vdd": 1.2, "vddd": 1.2}, 2e-9, 3e-9)


def test_trim_codes_read(tmp_path):
    path = tmp_path / "codes.toml"
    path.write_text("trim_top = 35\ntrim_bottom = 29\n")
    assert trimcodes.read(path) == (35, 29)


@pytest.mark.parametrize("text", ["trim_top = 64\ntrim_bottom = 1\n", "trim_top = 3\n", "trim_top = 'x'\ntrim_bottom = 2\n",
                                  "trim_top = 3\ntrim_bottom = true\n", "trim_top = [\n"])
def test_trim_codes_reject_bad_files(tmp_path, text):
    path = tmp_path / "codes.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="codes.toml"):
        trimcodes.read(path)


def test_trim_codes_missing_file(tmp_path):
    with pytest.raises(ValueError):
        trimcodes.read(tmp_path / "none.toml")


class FakeNgspice:
    """stands in for ngspice: stalls at the first trtol in `stall`, else writes a log and a record"""

    def __init__(self, stall):
        self.stall, self.decks = stall, []

    def __call__(self, command, cwd, **_):
        deck = (cwd / command[2]).read_text()
        trtol = int(deck.split("trtol=")[1].split()[0])
        self.decks.append(trtol)
        log = cwd / command[4]
        if trtol in self.stall:
            log.write_text("doAnalyses: TRAN:  Timestep too small; time = 2.331e-09, timestep = 2.5e-22\n")
            return type("Done", (), {"returncode": 1})()
        log.write_text("ok\n")
        (cwd / "run.txt").write_text("time v(x)\n0 0\n1 1\n")
        return type("Done", (), {"returncode": 0})()


def corner_in(folder):
    return {"vdd": 1.2, "vddd": 1.2, "header": folder / "h.spice", "netlist": folder / "n.spice",
            "folder": folder, "name": "tt"}


def test_a_stalled_run_is_run_again_at_trtol_one(tmp_path, monkeypatch, capsys):
    fake = FakeNgspice(stall={7})
    monkeypatch.setattr(testbench.subprocess, "run", fake)
    monkeypatch.setattr(testbench.replay, "output_codes", lambda *args: np.zeros(3, dtype=int))
    testbench.simulate(testbench.Run(cycles=2, input_source="dc 0"), corner_in(tmp_path))
    assert fake.decks == [7, 1]
    printed = capsys.readouterr().out
    assert "stalled run: timestep too small at 2.331e-09 s at trtol 7" in printed
    assert (tmp_path / "run" / "run.trtol7.log").is_file()


def test_a_run_that_stalls_at_trtol_one_too_fails(tmp_path, monkeypatch):
    fake = FakeNgspice(stall={7, 1})
    monkeypatch.setattr(testbench.subprocess, "run", fake)
    with pytest.raises(SystemExit, match="ngspice failed"):
        testbench.simulate(testbench.Run(cycles=2, input_source="dc 0"), corner_in(tmp_path))
    assert fake.decks == [7, 1]


def test_a_run_that_passes_is_run_once(tmp_path, monkeypatch):
    fake = FakeNgspice(stall=set())
    monkeypatch.setattr(testbench.subprocess, "run", fake)
    monkeypatch.setattr(testbench.replay, "output_codes", lambda *args: np.zeros(3, dtype=int))
    testbench.simulate(testbench.Run(cycles=2, input_source="dc 0"), corner_in(tmp_path))
    assert fake.decks == [7]


def test_encoder_power_is_read_from_the_routed_encoder(tmp_path):
    good = tmp_path / "power.toml"
    good.write_text("power_mw = 1.2\nleakage_tt_ua = 0.5\nleakage_slow_ua = 0.1\nleakage_fast_ua = 4.0\n"
                    "leakage_fast_vddd_1p08_ua = 3.0\n")
    assert testbench.encoder_power(good)["leakage_fast_ua"] == 4.0
    # 1.2 mW at 1.2 V and 200 MS/s is 5 pC a cycle; at 1.08 V the charge scales with the supply
    assert testbench.encoder_charge(1.2, 1.2) == pytest.approx(5e-12)
    assert testbench.encoder_charge(1.08, 1.2) == pytest.approx(4.5e-12)
    for text in ("power_mw = 1.2\n", "power_mw = -1\nleakage_tt_ua = 0\nleakage_slow_ua = 0\nleakage_fast_ua = 0\n"
                 "leakage_fast_vddd_1p08_ua = 0\n", "power_mw = [\n"):
        bad = tmp_path / "bad.toml"
        bad.write_text(text)
        with pytest.raises(ValueError):
            testbench.encoder_power(bad)
    with pytest.raises(ValueError):
        testbench.encoder_power(tmp_path / "missing.toml")
    assert testbench.encoder_power()["power_mw"] > 0

import importlib.util

import numpy as np
import pytest

from cieflax import testbench

spec = importlib.util.spec_from_file_location("datasheet_plots", testbench.ROOT / "tools/datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_linearity_of_known_levels():
    ideal = np.arange(1, 64) - 32.0
    dnl, inl = plots.linearity(ideal)
    assert np.allclose(dnl, 0) and np.allclose(inl, 0)
    moved = ideal.copy()
    moved[10] += 0.25
    dnl, inl = plots.linearity(moved)
    assert dnl[9] == pytest.approx(0.25) and dnl[10] == pytest.approx(-0.25) and inl[10] == pytest.approx(0.25)
    with pytest.raises(ValueError):
        plots.linearity(ideal[:62])


def test_rows_are_read_and_a_missing_or_garbled_file_fails(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text("frequency_mhz,sndr_p5_db,sndr_median_db\n97.0,36.1,36.6\n")
    assert plots.read_rows(good, ["frequency_mhz", "sndr_p5_db", "sndr_median_db"])[0]["sndr_p5_db"] == 36.1
    with pytest.raises(SystemExit):
        plots.read_rows(tmp_path / "missing.csv", ["frequency_mhz"])
    bad = tmp_path / "bad.csv"
    bad.write_text("frequency_mhz,sndr_p5_db\n97.0,abc\n")
    with pytest.raises(SystemExit):
        plots.read_rows(bad, ["frequency_mhz", "sndr_p5_db"])
    with pytest.raises(SystemExit):
        plots.read_rows(good, ["frequency_mhz", "sndr_db"])


def test_every_curve_is_drawn(tmp_path):
    rows = ["instance,transition,level_lsb"] + [f"{name},{k},{k - 32 + 0.1 * (-1) ** k}" for name in ("typical", "p95")
                                                for k in range(1, 64)]
    (tmp_path / "linearity.csv").write_text("\n".join(rows) + "\n")
    (tmp_path / "sndr_frequency.csv").write_text("frequency_mhz,sndr_p5_db,sndr_median_db\n2.4,36.5,37\n97,36,36.6\n")
    (tmp_path / "wake_codes.csv").write_text("time_ns,code,settled\n1.0,30,52\n6.0,52,52\n")
    for name, function in (("linearity.csv", plots.plot_linearity), ("sndr_frequency.csv", plots.plot_frequency),
                           ("wake_codes.csv", plots.plot_wake)):
        out = tmp_path / (name + ".png")
        function(tmp_path / name, out)
        assert out.stat().st_size > 1000

import importlib.util

import pytest

from cieflax import testbench

spec = importlib.util.spec_from_file_location("pd_encoder", testbench.ROOT / "benches/pd_encoder.py")
pd_encoder = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pd_encoder)


def test_each_power_down_corner_takes_its_own_leakage():
    assert pd_encoder.leakage_key("ff", 1.32, 85) == "leakage_fast_ua"
    assert pd_encoder.leakage_key("ff", 1.08, 85) == "leakage_fast_vddd_1p08_ua"
    assert pd_encoder.leakage_key("ss", 1.08, 85) == "leakage_slow_ua"
    assert pd_encoder.leakage_key("tt", 1.2, 85) == "leakage_tt_ua"
    for process, vddd, temperature in (("tt", 1.2, 27), ("ss", 1.32, 85), ("nokit", 1.2, 85)):
        with pytest.raises(ValueError):
            pd_encoder.leakage_key(process, vddd, temperature)


def test_the_transistor_figure_is_read_once_or_not_at_all():
    assert pd_encoder.transistor_current("x\ntransistor_ua = 14.4176\ncurrent_ua = 1\n") == pytest.approx(14.4176)
    for text in ("", "transistor_ua = \n", "transistor_ua = 1\ntransistor_ua = 2\n", "transistor_ua = abc\n"):
        with pytest.raises(ValueError):
            pd_encoder.transistor_current(text)

import numpy as np
import pytest

from cieflax.spectrum import analyse, bin_power, phase_deg

IDEAL_DB = 6.02 * 6 + 1.76


def sine(n, signal_bin, amplitude, harmonics=()):
    # harmonics: (order, level in dBc)
    phase = 2 * np.pi * signal_bin * np.arange(n) / n + 0.3
    wave = amplitude * np.sin(phase)
    for order, dbc in harmonics:
        wave += amplitude * 10 ** (dbc / 20) * np.sin(order * phase)
    return wave


def quantize(wave):
    return np.clip(np.floor(wave + 32), 0, 63).astype(int)


@pytest.mark.parametrize("n, signal_bin, within", [(64, 31, 1.5), (4096, 1021, 0.5)])
def test_ideal_quantizer(n, signal_bin, within):
    result = analyse(quantize(sine(n, signal_bin, 32)), signal_bin)
    print(f"ideal 6 bit, {n} samples, bin {signal_bin}: sndr = {result.sndr_db:.2f} dB, "
          f"enob = {result.enob:.2f}, sfdr = {result.sfdr_db:.2f} dB")
    assert result.sndr_db == pytest.approx(IDEAL_DB, abs=within)
    assert result.enob == pytest.approx(6, abs=within / 6.02)
    assert result.dbfs[signal_bin] == pytest.approx(0, abs=0.1)


def test_third_harmonic_at_minus_30_dbc():
    # bin 31 of 64: the third harmonic folds to bin 29
    result = analyse(31.5 + sine(64, 31, 20, [(3, -30)]), 31)
    assert result.sndr_db == pytest.approx(30, abs=1e-6)
    assert result.sfdr_db == pytest.approx(30, abs=1e-6)
    assert result.enob == pytest.approx((30 - 1.76) / 6.02, abs=1e-6)
    assert result.dbfs[31] == pytest.approx(20 * np.log10(20 / 32), abs=1e-6)
    assert result.dbfs[29] == pytest.approx(20 * np.log10(20 / 32) - 30, abs=1e-6)
    assert result.dbfs[0] == -np.inf


@pytest.mark.parametrize("harmonics", [[(3, -30), (5, -40)], [(3, -40), (5, -30)]])
def test_sfdr_takes_the_larger_spur_in_either_order(harmonics):
    result = analyse(31.5 + sine(64, 7, 20, harmonics), 7)
    assert result.sfdr_db == pytest.approx(30, abs=1e-6)
    assert result.sndr_db == pytest.approx(-10 * np.log10(1e-3 + 1e-4), abs=1e-6)


def test_nyquist_tone_counts_once():
    # (-1)**n at amplitude c carries c**2, twice a sine's c**2 / 2
    level = 20 / np.sqrt(2) * 10 ** (-30 / 20)
    result = analyse(31.5 + sine(64, 7, 20) + level * (-1.0) ** np.arange(64), 7)
    assert result.sndr_db == pytest.approx(30, abs=1e-6)
    assert result.dbfs[32] == pytest.approx(20 * np.log10(20 / 32) - 30, abs=1e-6)


def test_bin_powers_add_up_to_the_variance():
    codes = quantize(sine(256, 19, 30, [(2, -20), (3, -25)]))
    assert np.sum(bin_power(codes)) == pytest.approx(np.var(codes), rel=1e-12)


def test_half_amplitude_costs_6_db():
    full = analyse(quantize(sine(4096, 1021, 32)), 1021)
    half = analyse(quantize(sine(4096, 1021, 16)), 1021)
    assert full.sndr_db - half.sndr_db == pytest.approx(6.02, abs=0.3)
    assert half.dbfs[1021] == pytest.approx(-6.02, abs=0.1)


@pytest.mark.parametrize("codes, signal_bin, message", [
    (np.arange(48) % 64, 5, "power of two"),
    (quantize(sine(64, 31, 30)), 0, "not in 1 .. 31"),
    (quantize(sine(64, 31, 30)), 32, "not in 1 .. 31"),
    (quantize(sine(64, 31, 30)), 40, "not in 1 .. 31"),
    (quantize(sine(64, 30, 30)), 30, "shares a factor"),
    (quantize(sine(64, 31, 30)), 31.0, "not an integer"),
    (np.full(64, 17), 31, "constant record"),
    (quantize(sine(64, 31, 32)) + 1, 31, "outside 0 .. 63"),
    (quantize(sine(64, 31, 32)) - 1, 31, "outside 0 .. 63"),
    (np.where(np.arange(64) == 3, np.nan, quantize(sine(64, 31, 30))), 31, "outside 0 .. 63"),
    (np.ones((8, 8)), 3, "power of two"),
])
def test_bad_record_raises(codes, signal_bin, message):
    with pytest.raises(ValueError, match=message):
        analyse(codes, signal_bin)


@pytest.mark.parametrize("phase", [0.0, 30.0, -100.0, 179.0])
def test_phase_of_a_known_tone(phase):
    n = np.arange(64)
    codes = 31.5 + 20 * np.sin(2 * np.pi * 31 * n / 64 + np.radians(phase))
    assert phase_deg(codes, 31) == pytest.approx(phase, abs=1e-6)


def test_phase_moves_by_one_sample_when_the_record_slips():
    n = np.arange(65)
    codes = np.round(31.5 + 28 * np.sin(2 * np.pi * 31 * n / 64))
    slip = phase_deg(codes[1:], 31) - phase_deg(codes[:-1], 31)
    assert (slip + 180) % 360 - 180 == pytest.approx(360 * 31 / 64, abs=3)

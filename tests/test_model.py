import numpy as np
import pytest

from cieflax import characterize, model, spectrum, testbench
from cieflax import trim as production

LSB = model.LSB
IDEAL = (np.arange(1, 64) - 32) * LSB


def ideal_hold(tau=1e-15):
    return model.TrackHold(tau, 0.0, np.array([0.0, 1.0, 0.0, 0.0]), 0.0, 1.0, 2.24e-12, 0.5e-9)


def linear_array(links=1e-15, node=1e-4, gm=4.6e-4):
    x = np.linspace(-0.5, 0.5, 1001)
    return model.Array(x, gm * x, node, np.full(64, links), 3e-3)


def parameters(array=None, hold=None, kick=0.0, latch=0.0, noise=0.0, jitter=0.0):
    heights_p = np.array([1] + [k + 4 for k in range(1, 64)] + [71])
    references = np.concatenate([[-35 * LSB], IDEAL, [35 * LSB]])
    ladder = model.Ladder(0.66 + references / 2, 0.66 - references / 2, heights_p, 72 - heights_p, 72,
                          LSB / 2, 84.0, 0.007)
    steps = production.read_steps(testbench.ROOT / "trim/steps_tt.csv")
    return model.Parameters(ladder, array or linear_array(), model.Latch(latch, kick), hold or ideal_hold(),
                            noise, 300.0, jitter, steps)


def test_ideal_quantizer_gives_the_ideal_sndr_and_no_dnl_or_inl():
    p = parameters()
    n = np.arange(4096)
    for amplitude, ideal in ((0.4 * 0.9999, 37.9), (0.2, 37.9 - 6.02)):
        found = model.sndr(p, IDEAL, amplitude, 1987, 4096, 5e-9, 1, noisy=False)[0]
        # an ideal quantizer: the number of transitions below the sample
        quantized = np.sum(amplitude * np.sin(2 * np.pi * 1987 * n / 4096)[:, None] > IDEAL[None, :], axis=1)
        assert found == pytest.approx(spectrum.analyse(quantized, 1987).sndr_db, abs=0.01)
        assert found == pytest.approx(ideal, abs=0.3)
    dnl, inl = model.linearity(IDEAL[None, :])
    assert dnl[0] == pytest.approx(0, abs=1e-12) and inl[0] == pytest.approx(0, abs=1e-12)


def test_a_known_offset_pattern_gives_its_dnl_and_inl():
    delta = 0.1 * LSB
    pattern = IDEAL + delta * (-1.0) ** np.arange(63)
    dnl, inl = model.linearity(pattern[None, :])
    assert dnl[0] == pytest.approx(0.2, abs=1e-9)
    assert inl[0] == pytest.approx(0.1, abs=1e-9)
    generator = np.random.default_rng(3)
    spread = IDEAL + generator.normal(0, 0.1 * LSB, (2000, 63))
    steps = np.diff(spread / LSB, axis=1) - 1
    assert np.std(steps) == pytest.approx(0.1 * np.sqrt(2), rel=0.03)


def test_without_links_each_threshold_is_its_own_unit_and_latch():
    p = parameters(latch=0.0)
    references = np.concatenate([[-35 * LSB], IDEAL, [35 * LSB]])[None, :]
    units = np.zeros((1, 65))
    units[0, 10] = 2e-3
    latches = np.zeros((1, 63))
    latches[0, 20] = 9.2e-3  # at the latch input: over the unit's gain of 4.6, 2 mV
    found = model.thresholds(p, references, units, latches)[0]
    expected = IDEAL.copy()
    expected[9] += 2e-3
    expected[20] += 2e-3
    assert np.allclose(found, expected, atol=1e-7)


def test_averaging_spreads_an_offset_over_its_neighbours_and_keeps_its_sum():
    p = parameters(array=linear_array(links=2.8e-4))
    references = np.concatenate([[-35 * LSB], IDEAL, [35 * LSB]])[None, :]
    units = np.zeros((1, 65))
    units[0, 32] = 1e-3
    moved = model.thresholds(p, references, units) - model.thresholds(p, references)
    assert moved[0, 31] < 0.6e-3 and moved[0, 30] > 0 and moved[0, 30] == pytest.approx(moved[0, 32], rel=1e-6)
    assert np.sum(moved) == pytest.approx(1e-3, rel=0.02)
    weights = model.weights(p)
    assert weights.sum() == pytest.approx(1.0) and weights[32] == weights.max()
    assert model.averaged_sigma(p) < 0.6 * p.array.unit_sigma


def test_a_decided_neighbour_kick_cancels_in_the_middle_and_not_at_the_ends():
    p = parameters(array=linear_array(links=2.8e-4), kick=1e-3)
    shift = model.kick_shift(p)
    assert abs(shift[31]) < 1e-9
    # node 1 has one decided-high neighbour below and 63 decided-low above
    assert shift[0] < 0 < shift[-1]
    assert shift[0] == pytest.approx(-shift[-1])
    doubled = model.kick_shift(parameters(array=linear_array(links=2.8e-4), kick=2e-3))
    assert doubled[0] == pytest.approx(2 * shift[0])


def integrated(hold, amplitude, frequency, instants, period, first):
    """the hold node by small steps: dv/dt = (x - v) / tau while tracking, held otherwise"""
    value, dt, exact = first, 1e-13, [first]
    for now in instants[1:]:
        for t in np.arange(now - (period / 2 - hold.track_delay), now, dt):
            value += (amplitude * np.sin(2 * np.pi * frequency * t) - value) * dt / hold.tau
        exact.append(value)
    return np.array(exact)


def test_tracking_matches_a_step_by_step_integration():
    period, frequency, amplitude = 5e-9, 97e6, 0.3
    instants = period * np.arange(10) + 7e-9
    for delay in (1.5e-9, 2.2e-9):
        hold = model.TrackHold(400e-12, 0.0, np.array([0.0, 1.0, 0.0, 0.0]), 0.0, 1.0, 2.24e-12, delay)
        fast = model.tracked(hold, amplitude, frequency, instants, period)
        exact = integrated(hold, amplitude, frequency, instants, period, fast[0])
        assert np.allclose(fast[3:], exact[3:], atol=3e-4)
    # the short window leaves much of the previous sample, unlike the steady response
    steady = amplitude / np.hypot(1, 2 * np.pi * frequency * 400e-12)
    assert np.max(np.abs(fast[3:])) < 0.7 * steady


def test_the_hold_fit_recovers_a_known_cubic_and_aperture():
    truth = model.TrackHold(250e-12, 40e-12, np.array([-0.011, 0.98, 0.0, -0.3]), 0.0, 1.0, 2.24e-12, 0.53e-9)
    edges = testbench.FIRST_EDGE + testbench.PERIOD * np.arange(20)
    held = model.held(truth, model.tracked(truth, 0.377, characterize.FREQUENCY, edges + truth.aperture,
                                           testbench.PERIOD, testbench.FIRST_EDGE))
    result = {"sine_start": 4, "edges": edges, "at_latch": held, "amplitude": 0.377,
              "frequency": characterize.FREQUENCY, "sine_at": testbench.FIRST_EDGE}
    aperture, coefficients, residual = characterize.fit_hold(result, 250e-12, 0.53e-9)
    assert aperture == pytest.approx(40e-12, abs=1.5e-12)
    assert coefficients[0] == pytest.approx(-0.011, abs=2e-4)
    assert coefficients[1] == pytest.approx(0.98, abs=2e-3)
    assert coefficients[3] == pytest.approx(-0.3, abs=0.03)
    flipped = dict(result, at_latch=-held)
    assert characterize.fit_hold(flipped, 250e-12, 0.53e-9)[1][1] == pytest.approx(-0.98, abs=2e-3)


def test_the_production_trim_takes_out_a_known_offset_of_either_sign():
    p = parameters()
    for offset in (1.0, -0.7):
        levels = IDEAL + offset * LSB
        top, bottom = model.trim_codes(p, levels)
        after = model.trimmed(p, levels, top, bottom)
        fit = np.mean(after) / LSB
        assert abs(fit) < 0.07
        # each end moves against the offset
        assert p.steps.top_lsb[top] * offset < 0 and p.steps.bottom_lsb[bottom] * offset < 0


def test_a_histogram_counts_every_sample_once():
    counts = model.histogram(IDEAL).counts
    assert counts.sum() == model.HISTOGRAM_SAMPLES
    assert counts[1] == pytest.approx(LSB / (0.9 / (model.HISTOGRAM_SAMPLES - 1)), abs=1.5)


def test_garbled_parameters_fail():
    bad = linear_array()
    bad.links = np.full(63, 1e-4)
    with pytest.raises(ValueError):
        model.impedance(bad)
    dead = linear_array()
    dead.current = np.zeros_like(dead.x)
    with pytest.raises(ValueError):
        model.thresholds(parameters(array=dead), np.concatenate([[-35 * LSB], IDEAL, [35 * LSB]])[None, :])
    with pytest.raises(ValueError):
        model.tracked(model.TrackHold(1e-10, 0, np.zeros(4), 0, 1, 1e-12, 3e-9), 0.3, 97e6, np.arange(4) * 5e-9, 5e-9)
    with pytest.raises(ValueError):
        model.codes(np.zeros(8), IDEAL[:62])


def test_the_reference_kick_fit_recovers_known_coefficients_and_refuses_a_poor_fit():
    generator = np.random.default_rng(5)
    held = np.concatenate([[-0.3, -0.3, 0.3], 0.37 * np.sin(2 * np.pi * 31 / 64 * np.arange(14))])
    level, linear, square = np.linspace(0.005, 0.016, 65), np.full(65, 0.002), np.full(65, -1e-4)
    static = np.linspace(-0.44, 0.44, 65)
    step = np.diff(held, prepend=held[0])
    references = static[None, :] + level * held[:, None] + linear * step[:, None] + square * step[:, None] ** 2
    result = {"at_latch": held, "references": references, "sine_start": 3}
    found = characterize.fit_kick(result, static)
    assert np.allclose(found[0], level, atol=1e-9) and np.allclose(found[1], linear, atol=1e-9)
    assert np.allclose(found[2], square, atol=1e-8) and found[3] < 1e-9
    hold = model.TrackHold(1e-10, 0, np.array([0, 1.0, 0, 0]), 0, 1, 2.24e-12, 0.5e-9, *found[:3])
    assert np.allclose(model.reference_kick(hold, held), (references - static[None, :])[:, 1:64], atol=1e-9)
    assert np.allclose(model.static_levels(hold, IDEAL), IDEAL / (1 - level[1:64]))
    noisy = dict(result, references=references + generator.normal(0, 2e-3, references.shape))
    with pytest.raises(RuntimeError):
        characterize.fit_kick(noisy, static)

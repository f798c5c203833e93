"""The model's parameters at one corner, from the block simulations of cieflax/blocks.py."""

import os
from pathlib import Path

import numpy as np

from cieflax import blocks, model, testbench
from cieflax import trim as production

STEPS = testbench.ROOT / "trim/steps_tt.csv"
ARRAY = testbench.ROOT / "cir/preamp_array_wl.sp"
JITTER = 1e-12
# the record that the t/h block fits: the converter benches' amplitude at 31/64 of the clock
AMPLITUDE = 0.377
FREQUENCY = 31 / 64 / testbench.PERIOD
HOLD_CAPACITANCE = 2.24e-12
WIRE = 25e-15
APERTURES = np.arange(-150e-12, 300.5e-12, 1e-12)


def fit_hold(result, tau, track_delay):
    """aperture and cubic of the held difference at the latch against the tracked sine, least squares"""
    first = result["sine_start"]
    edges = result["edges"][first:]
    target = result["at_latch"][first:]
    trial = model.TrackHold(tau, 0.0, np.array([0.0, 1.0, 0.0, 0.0]), 0.0, 1.0, HOLD_CAPACITANCE, track_delay)
    best = None
    for aperture in APERTURES:
        values = model.tracked(trial, result["amplitude"], result["frequency"], edges + aperture,
                               testbench.PERIOD, result["sine_at"])
        basis = np.stack([np.ones_like(values), values, values ** 2, values ** 3], axis=1)
        coefficients, *_ = np.linalg.lstsq(basis, target, rcond=None)
        residual = float(np.sqrt(np.mean((basis @ coefficients - target) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, aperture, coefficients)
    residual, aperture, coefficients = best
    if aperture in (APERTURES[0], APERTURES[-1]):
        raise RuntimeError(f"t/h fit: the aperture lands on the end of its search, {aperture * 1e12:.0f} ps")
    return aperture, coefficients, residual


def fit_kick(result, static):
    """each unit's reference shift when the latches fire against the held value and its step from the
    sample before, a v + b step + c step^2, least squares over the dc levels and the sine's samples"""
    held = result["at_latch"]
    samples = list(range(1, len(held)))
    value = held[samples]
    step = np.array([held[n] - held[n - 1] for n in samples])
    shift = result["references"][samples] - static[None, :]
    basis = np.stack([value, step, step ** 2], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, shift, rcond=None)
    residual = float(np.sqrt(np.mean((basis @ coefficients - shift) ** 2)))
    if residual > 0.05 * model.LSB:
        raise RuntimeError(f"t/h block: the references' shift leaves {residual * 1e3:.2f} mV rms off its fit")
    return coefficients[0], coefficients[1], coefficients[2], residual


def measure(corner, mismatch=True):
    """Parameters of the model at this corner, and a report of what was measured; without mismatch the
    latch block runs its reference copies alone, for the kick and the decision time, and the latch's
    sigma is zero"""
    netlist = corner["netlist"].read_text()
    kit = blocks.kit_mismatch(os.environ.get("PDK_ROOT", "/opt/pdk"))
    report = {}

    # ladder at the mid codes
    taps = blocks.ladder_taps(corner)
    heights_p, heights_n, segments, segment = blocks.ladder_heights(netlist)
    inner = np.diff(taps["rp"][5:60]).mean()
    longer = (segment[0], 2 * segment[1])

    # the drawn network's resistors, and the strings' segments (body share from two lengths)
    links = blocks.array_links(netlist)
    shapes = sorted(set(links.values()))
    ohms = blocks.resistances(corner, shapes + [segment, longer])
    resistance = dict(zip(shapes, ohms[:len(shapes)]))
    segment_ohms, longer_ohms = ohms[len(shapes):]
    body = (longer_ohms - segment_ohms) / segment_ohms
    conductance = np.array([(1 / resistance[links[("P", k)]] + 1 / resistance[links[("N", k)]]) / 2
                            for k in range(model.UNITS - 1)])
    ladder = model.Ladder(taps["rp"], taps["rn"], heights_p, heights_n, segments, inner,
                          (testbench.VREFP - testbench.VREFN) / inner, blocks.rppd_sigma(*segment, kit) * body)

    # preamp unit: transfer, node, sensitivities
    unit = blocks.preamp_unit(corner, netlist, taps["vcmo"], kit)
    node_cap = blocks.preamp_node(corner, netlist, taps["vcmo"])
    array = model.Array(unit["x"], unit["current"], unit["gnode"], conductance, unit["sigma"])
    z = model.impedance(array)

    # latch on the node as the network drives it
    latch = blocks.latch_offset(corner, netlist, unit["vocm"], z[32, 32], node_cap, WIRE, kit, sensitivities=mismatch)

    # track-and-hold on the array
    hold_result = blocks.track_and_hold(corner, netlist, ARRAY.read_text(), taps["vcmo"], AMPLITUDE, FREQUENCY)
    track_delay = testbench.PERIOD / 2 - hold_result["window"]
    aperture, coefficients, residual = fit_hold(hold_result, hold_result["tau"], track_delay)
    low, high = hold_result["at_latch"][1], hold_result["at_latch"][2]
    level = hold_result["level"]
    level_kick, linear, square, kick_residual = fit_kick(hold_result, taps["rp"] - taps["rn"])
    hold = model.TrackHold(hold_result["tau"], aperture, coefficients, (low + high) / 2, (high - low) / (2 * level),
                           HOLD_CAPACITANCE, track_delay, level_kick, linear, square)

    # temporal noise of a decision: the preamp's, averaged as its offsets are, and the latch's
    rest = 1 / (1 / z[32, 32] - unit["gnode"])
    noise = blocks.noise(corner, netlist, taps["vcmo"], unit["vocm"], rest, node_cap + WIRE, latch["tstar"])

    parameters = model.Parameters(ladder, model.Array(unit["x"], unit["current"], unit["gnode"], conductance,
                                                      unit["sigma"]),
                                  model.Latch(latch["sigma"], latch["kick"]), hold, 0.0,
                                  corner["temperature"] + 273.15, JITTER, production.read_steps(STEPS))
    averaged = model.averaged_sigma(parameters)
    gain = model.nominal_gain(parameters)
    preamp_noise = noise["preamp"] * averaged / unit["sigma"]
    latch_noise = noise["latch"] / gain
    parameters.noise = float(np.hypot(preamp_noise, latch_noise))
    report.update({
        "unit_gm_ms": unit["gm"] * 1e3, "node_conductance_us": unit["gnode"] * 1e6, "node_level_v": unit["vocm"],
        "unit_gain": unit["gm"] / unit["gnode"], "unit_sigma_mv": unit["sigma"] * 1e3,
        "averaged_sigma_mv": averaged * 1e3, "array_gain": gain,
        "link_ohms": 1 / conductance[31], "end_link_ohms": 1 / conductance[0],
        "node_cap_ff": node_cap * 1e15, "node_ohms": z[32, 32],
        "latch_sigma_mv": latch["sigma"] * 1e3, "latch_referred_mv": latch["sigma"] / gain * 1e3,
        "latch_kick_mv": latch["kick"] * 1e3, "latch_linearity": latch["linearity"],
        "segment_sigma_pct": ladder.segment_sigma * 100,
        "hold_tau_ps": hold.tau * 1e12, "track_window_ps": hold_result["window"] * 1e12,
        "aperture_ps": aperture * 1e12, "hold_gain": coefficients[1], "hold_offset_mv": coefficients[0] * 1e3,
        "hold_cubic": coefficients[3], "hold_fit_residual_mv": residual * 1e3,
        "kick_centre_level": level_kick[32],
        "kick_centre_up_lsb": (linear[32] * 0.6 + square[32] * 0.36) / model.LSB,
        "kick_centre_down_lsb": (-linear[32] * 0.6 + square[32] * 0.36) / model.LSB,
        "kick_fit_residual_mv": kick_residual * 1e3,
        "static_gain": hold.static_gain, "static_offset_mv": hold.static_offset * 1e3,
        "preamp_noise_uv": preamp_noise * 1e6, "latch_noise_uv": latch_noise * 1e6,
        "hold_noise_uv": model.hold_noise(parameters) * 1e6,
    })
    return parameters, report, {"unit": unit, "latch": latch, "hold": hold_result, "noise": noise}

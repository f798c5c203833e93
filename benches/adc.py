"""Whole converter at one corner: SNDR of a 64-sample coherent record at 96.875 MHz, and power (schematic, the preamp array extracted).
At tt the model runs on the same record, input and clock edges, without mismatch, and the two SNDRs are compared."""

import sys

import numpy as np

from cieflax import blocks, characterize, model, spectrum, testbench, trimcodes

WARM_UP = 1
SAMPLES = 64
SIGNAL_BIN = 31
AMPLITUDE = 0.377
# the held sample trails the clock edge by tens of picoseconds (about 1 degree at 97 MHz); a record read
# one clock off is 174 degrees out, so anything past 45 degrees means the latency is not the pipeline's
PHASE_LIMIT_DEG = 45


def main():
    corner = testbench.environment()
    top, bottom = trimcodes.read()
    run = testbench.Run(cycles=WARM_UP + SAMPLES + testbench.LATENCY, name="adc", trim_top=top, trim_bottom=bottom,
                        input_source=testbench.sine(AMPLITUDE, SIGNAL_BIN, SAMPLES))
    record, rising = testbench.simulate(run, corner)
    words = testbench.codes(record, rising)[WARM_UP:WARM_UP + SAMPLES]
    result = spectrum.analyse(words, SIGNAL_BIN)
    # the input has zero phase at the first edge, so the record's first sample sits WARM_UP samples on
    expected = 360 * SIGNAL_BIN * WARM_UP / SAMPLES
    phase_error = (spectrum.phase_deg(words, SIGNAL_BIN) - expected + 180) % 360 - 180
    if abs(phase_error) > PHASE_LIMIT_DEG:
        raise SystemExit(f"output words are {phase_error:.0f} degrees off the input: "
                         f"the converter's latency is not {testbench.LATENCY} clock cycles")
    start, stop = rising[WARM_UP], rising[WARM_UP + SAMPLES]
    watts = testbench.power(record, corner, start, stop)
    # the supplies carry the routed encoder's charge, drawn by the bench; the rest is the transistors'
    encoder = testbench.encoder_charge(corner["vddd"]) * corner["vddd"] / testbench.PERIOD
    analog_droop, digital_droop = testbench.droop(record, corner, start, stop)
    (corner["folder"] / "codes.txt").write_text("\n".join(str(word) for word in words) + "\n")
    print(f"* the whole converter, schematic with the preamp array extracted, encoder rtl replayed on the latch lines; trim codes {top} and {bottom}")
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"enob = {result.enob:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"phase_error_deg = {phase_error:.2f}")
    print(f"power_transistor_mw = {(watts - encoder) * 1e3:.4f}")
    print(f"power_encoder_mw = {encoder * 1e3:.4f}")
    print(f"power_mw = {watts * 1e3:.4f}")
    print(f"droop_vdda_mv = {analog_droop * 1e3:.2f}")
    print(f"droop_vddd_mv = {digital_droop * 1e3:.2f}")
    print(f"cycles = {run.simulated_cycles():.1f}")
    # the model's own agreement is without mismatch; a mismatch sample is compared by the model_seed bench
    if corner["name"] == "tt" and "_mismatch" not in corner["header"].read_text():
        agreement(corner, result.sndr_db, rising[WARM_UP:WARM_UP + SAMPLES], top, bottom)


def agreement(corner, transistor_db, edges, top, bottom):
    """the model on the transistors' record: no mismatch, the ladder at the applied trim codes"""
    parameters, report, _ = characterize.measure(corner, mismatch=False)
    taps = blocks.ladder_taps(corner, top, bottom)
    levels = model.thresholds(parameters, (taps["rp"] - taps["rn"])[None, :])[0]
    frequency = SIGNAL_BIN / SAMPLES / testbench.PERIOD
    words = model.record(parameters, levels, edges, AMPLITUDE, frequency, testbench.FIRST_EDGE)
    (corner["folder"] / "model_codes.txt").write_text("\n".join(str(word) for word in words) + "\n")
    model_db = spectrum.analyse(words, SIGNAL_BIN).sndr_db
    differing = int(np.count_nonzero(words != np.loadtxt(corner["folder"] / "codes.txt", dtype=int)))
    print(f"* the model on the same record at tt, no mismatch, trim codes {top} and {bottom}: "
          f"{differing} of {SAMPLES} codes differ from the transistors'")
    print(f"model_sndr_db = {model_db:.3f}")
    print(f"agree_db = {abs(model_db - transistor_db):.3f}")


if __name__ == "__main__":
    sys.exit(main())

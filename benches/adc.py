"""Whole converter at one corner: SNDR of a 64-sample coherent record at 96.875 MHz, and power (schematic, the preamp array extracted)."""

import sys

from cieflax import spectrum, testbench, trimcodes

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
    # the supplies carry the encoder's planned charge, drawn by the bench; the rest is the transistors'
    encoder = testbench.encoder_charge(corner["vddd"]) * corner["vddd"] / testbench.PERIOD
    analog_droop, digital_droop = testbench.droop(record, corner, start, stop)
    (corner["folder"] / "codes.txt").write_text("\n".join(str(word) for word in words) + "\n")
    print(f"* the whole converter, schematic with the preamp array extracted, encoder rtl replayed on the latch lines; trim codes {top} and {bottom}")
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"enob = {result.enob:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"phase_error_deg = {phase_error:.2f}")
    print(f"power_transistor_mw = {(watts - encoder) * 1e3:.4f}")
    print(f"power_encoder_estimate_mw = {encoder * 1e3:.4f}")
    print(f"power_mw = {watts * 1e3:.4f}")
    print(f"droop_vdda_mv = {analog_droop * 1e3:.2f}")
    print(f"droop_vddd_mv = {digital_droop * 1e3:.2f}")
    print(f"cycles = {run.simulated_cycles():.1f}")


if __name__ == "__main__":
    sys.exit(main())

"""Whole converter at one corner: SNDR of a 64-sample coherent record at 96.875 MHz, and power (schematic)."""

import sys

from cieflax import spectrum, testbench, trimcodes

WARM_UP = 8
SAMPLES = 64
SIGNAL_BIN = 31
AMPLITUDE = 0.377
# the encoder runs as rtl and draws nothing here: the plan's estimate stands in until the flow reports it
ENCODER_MW = 1.0


def main():
    corner = testbench.environment()
    top, bottom = trimcodes.read()
    run = testbench.Run(cycles=WARM_UP + SAMPLES + testbench.LATENCY, name="adc", trim_top=top, trim_bottom=bottom,
                        input_source=testbench.sine(AMPLITUDE, SIGNAL_BIN, SAMPLES))
    record, rising = testbench.simulate(run, corner, minutes=55)
    words = testbench.codes(record, rising, corner["vddd"])[WARM_UP:WARM_UP + SAMPLES]
    result = spectrum.analyse(words, SIGNAL_BIN)
    watts = testbench.power(record, corner, rising[WARM_UP], rising[WARM_UP + SAMPLES])
    (corner["folder"] / "codes.txt").write_text("\n".join(str(word) for word in words) + "\n")
    print(f"* schematic of the whole converter, encoder rtl in the loop; trim codes {top} and {bottom}")
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"enob = {result.enob:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"power_transistor_mw = {watts * 1e3:.4f}")
    print(f"power_encoder_estimate_mw = {ENCODER_MW:.4f}")
    print(f"power_mw = {watts * 1e3 + ENCODER_MW:.4f}")


if __name__ == "__main__":
    sys.exit(main())

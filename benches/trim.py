"""Offset and full-scale error from a vernier ramp (schematic): trimmed codes, or the mid codes with --untrimmed."""

import argparse
import sys

from cieflax import testbench, transitions, trimcodes

STEPS = 83
START = -34.0
STOP = 34.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--untrimmed", action="store_true", help="mid codes 32 and 32")
    untrimmed = parser.parse_args().untrimmed
    corner = testbench.environment()
    top, bottom = (32, 32) if untrimmed else trimcodes.read()
    inputs = transitions.vernier_ramp(START, STOP, STEPS)
    samples = len(inputs)
    lsb = testbench.LSB
    step = (inputs[1] - inputs[0]) * lsb
    # a continuous ramp, sampled on the clock's rising edges, passes through each vernier point
    source = testbench.ramp(inputs[0] * lsb, inputs[0] * lsb + step * samples, samples)
    run = testbench.Run(cycles=samples + testbench.LATENCY, input_source=source, trim_top=top, trim_bottom=bottom,
                        name="untrim" if untrimmed else "trim")
    record, rising = testbench.simulate(run, corner, minutes=85)
    words = testbench.codes(record, rising, corner["vddd"])[:samples]
    fit = transitions.offset_full_scale(inputs, words)
    print(f"* schematic; vernier ramp of {samples} samples, step 64/{STEPS} lsb; trim codes {top} and {bottom}")
    print(f"offset_signed_lsb = {fit.offset_lsb:.4f}")
    print(f"fullscale_signed_lsb = {fit.full_scale_lsb:.4f}")
    print(f"offset_lsb = {abs(fit.offset_lsb):.4f}")
    print(f"fullscale_lsb = {abs(fit.full_scale_lsb):.4f}")


if __name__ == "__main__":
    sys.exit(main())

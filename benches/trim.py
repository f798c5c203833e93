"""Offset and full-scale error after trim from a vernier ramp over the two ends of the range (schematic, the preamp array extracted)."""

import sys

import numpy as np

from cieflax import testbench, transitions, trimcodes

STEPS = 83
TRANSITIONS_EACH = 14
WARM_UP = 1


def main():
    corner = testbench.environment()
    top, bottom = trimcodes.read()
    inputs = transitions.end_regions(TRANSITIONS_EACH, STEPS)
    # the first sample repeats as warm-up, while the operating point's tail settles
    levels = np.concatenate([np.full(WARM_UP, inputs[0]), inputs]) * testbench.LSB
    run = testbench.Run(cycles=levels.size + testbench.LATENCY, input_source=testbench.sampled_ramp(levels),
                        trim_top=top, trim_bottom=bottom, name="trim")
    record, rising = testbench.simulate(run, corner)
    words = testbench.codes(record, rising)[WARM_UP:WARM_UP + inputs.size]
    fit = transitions.offset_full_scale_ends(inputs, words, TRANSITIONS_EACH)
    print(f"* schematic, the preamp array extracted; vernier ramp of {inputs.size} samples, step 64/{STEPS} lsb, over transitions 1-"
          f"{TRANSITIONS_EACH} and {64 - TRANSITIONS_EACH}-63; trim codes {top} and {bottom}")
    print(f"offset_signed_lsb = {fit.offset_lsb:.4f}")
    print(f"fullscale_signed_lsb = {fit.full_scale_lsb:.4f}")
    print(f"offset_lsb = {abs(fit.offset_lsb):.4f}")
    print(f"fullscale_lsb = {abs(fit.full_scale_lsb):.4f}")
    print(f"cycles = {run.simulated_cycles():.1f}")


if __name__ == "__main__":
    sys.exit(main())

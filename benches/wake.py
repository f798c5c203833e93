"""Wake-up: codes after power-down release against an identical run that never enters power-down (schematic)."""

import sys

from cieflax import settling, testbench, trimcodes

ASLEEP = 20e-9
CYCLES = 30
LEVEL = 0.75 * 0.4


def main():
    corner = testbench.environment()
    top, bottom = trimcodes.read()
    release = testbench.FIRST_EDGE + ASLEEP
    cycles = int(ASLEEP / testbench.PERIOD) + CYCLES + testbench.LATENCY
    # the input rises to its level before the first sample, so the operating point at zero input,
    # which converges at every corner, starts both runs
    source = f"pwl(0 0 2n {LEVEL})"
    woken = testbench.Run(cycles=cycles, input_source=source, trim_top=top, trim_bottom=bottom,
                          power_down=((0.0, 1), (release, 0)), name="wake")
    awake = testbench.Run(cycles=cycles, input_source=source, trim_top=top, trim_bottom=bottom, name="awake")
    record, rising = testbench.simulate(woken, corner, minutes=28)
    reference, reference_rising = testbench.simulate(awake, corner, minutes=28)
    times = testbench.sample_times(rising)[testbench.LATENCY:]
    words = testbench.codes(record, rising, corner["vddd"])
    settled = testbench.codes(reference, reference_rising, corner["vddd"])
    seconds = settling.settling_time(times, words, times, settled, release)
    print(f"* schematic; release at {release * 1e9:.1f} ns, input {LEVEL} V differential, settled code {settled[-1]}")
    print(f"settle_ns = {seconds * 1e9:.3f}")


if __name__ == "__main__":
    sys.exit(main())

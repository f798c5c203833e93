"""Wake-up: codes after power-down release against the settled code of a run that never enters power-down (schematic, the preamp array extracted)."""

import sys
from concurrent.futures import ThreadPoolExecutor

from cieflax import settling, testbench, trimcodes

ASLEEP = 20e-9
# release a third of a period after a rising edge, so the bias and ladder wake at no favoured phase
RELEASE_PHASE = 1.7e-9
AWAKE_CYCLES = 20
# the reference's first two samples catch the input still rising from the operating point at zero
REFERENCE_CYCLES = 8
# about 0.64 of full scale, halfway between two transitions at every corner after trim, so that
# neither run dithers between two codes (at 24.0 LSB tt sat on transition 56)
LEVEL = 20.4 * testbench.LSB


def main():
    corner = testbench.environment()
    top, bottom = trimcodes.read()
    release = testbench.FIRST_EDGE + ASLEEP + RELEASE_PHASE
    # the input rises to its level before the first sample, so the operating point at zero input,
    # which converges at every corner, starts both runs
    source = f"pwl(0 0 2n {LEVEL})"
    woken = testbench.Run(cycles=int(ASLEEP / testbench.PERIOD) + AWAKE_CYCLES + testbench.LATENCY,
                          input_source=source, trim_top=top, trim_bottom=bottom,
                          power_down=((0.0, 1), (release, 0)), name="wake")
    awake = testbench.Run(cycles=REFERENCE_CYCLES, input_source=source, trim_top=top, trim_bottom=bottom, name="awake")
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(testbench.simulate, run, corner) for run in (woken, awake)]
        (record, rising), (reference, reference_rising) = [run.result() for run in runs]
    times = testbench.sample_times(rising)[testbench.LATENCY:]
    words = testbench.codes(record, rising)
    settled = settling.settled_code(testbench.codes(reference, reference_rising))
    seconds = settling.settling_time(times, words, times, [settled] * len(times), release)
    lines = ["time_ns,code,settled"] + [f"{(when - release) * 1e9:.3f},{word:.0f},{settled:.0f}"
                                       for when, word in zip(times, words)]
    (corner["folder"] / "wake_codes.csv").write_text("\n".join(lines) + "\n")
    print(f"* schematic, the preamp array extracted; release at {release * 1e9:.1f} ns, input {LEVEL} V differential, settled code {settled:.0f} "
          f"from a {REFERENCE_CYCLES}-cycle run that never enters power-down")
    print(f"settle_ns = {seconds * 1e9:.3f}")
    print(f"cycles = {woken.simulated_cycles() + awake.simulated_cycles():.1f}")


if __name__ == "__main__":
    sys.exit(main())

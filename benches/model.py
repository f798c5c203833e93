"""The converter model at one corner: block benches give its parameters, then 500 mismatch instances, each
trimmed by the production procedure on its own histogram (the model's figures; the blocks run as their
schematics, the array's network and hold-line couplings taken from its extraction)."""

import sys

import numpy as np

from cieflax import characterize, model, testbench

INSTANCES = 500
SEED = 20261222
SAMPLES = 4096
# 97 MHz at 200 MS/s; the stretch takes the same bin at 250 MS/s, 121 MHz, near Nyquist
SIGNAL_BIN = 1987
PERIOD = 5e-9
STRETCH_PERIOD = 4e-9
AMPLITUDE = characterize.AMPLITUDE
PERCENTILE = 5
# the datasheet's frequency sweep: odd bins from 2.4 to 97 MHz, on the first 100 instances
SWEEP_BINS = (49, 205, 411, 819, 1229, 1637, 1987)
SWEEP_INSTANCES = 100


def main():
    corner = testbench.environment()
    parameters, report, _ = characterize.measure(corner)
    for name, value in report.items():
        print(f"* {name} {value:.6g}")

    population = model.instances(parameters, INSTANCES, SEED)
    main_sndr = model.sndr(parameters, population.thresholds, AMPLITUDE, SIGNAL_BIN, SAMPLES, PERIOD, SEED + 1)
    stretch = model.sndr(parameters, population.thresholds, AMPLITUDE, SIGNAL_BIN, SAMPLES, STRETCH_PERIOD, SEED + 2)
    untrimmed_dnl, untrimmed_inl = model.linearity(population.untrimmed)

    print(f"* the model, {INSTANCES} instances from seed {SEED}, each trimmed by the production procedure on "
          f"its own {model.HISTOGRAM_SAMPLES}-sample ramp histogram at this corner; {SAMPLES}-sample records, "
          f"{AMPLITUDE} V peak differential")
    print(f"sndr_db = {np.percentile(main_sndr, PERCENTILE):.3f}")
    print(f"sndr_median_db = {np.median(main_sndr):.3f}")
    print(f"sndr_250_db = {np.percentile(stretch, PERCENTILE):.3f}")
    print(f"sndr_250_median_db = {np.median(stretch):.3f}")
    print(f"dnl_p95_lsb = {np.percentile(population.dnl, 95):.4f}")
    print(f"inl_p95_lsb = {np.percentile(population.inl, 95):.4f}")
    print(f"dnl_untrimmed_p95_lsb = {np.percentile(untrimmed_dnl, 95):.4f}")
    print(f"inl_untrimmed_p95_lsb = {np.percentile(untrimmed_inl, 95):.4f}")
    print(f"averaged_sigma_mv = {report['averaged_sigma_mv']:.4f}")
    print(f"latch_referred_mv = {report['latch_referred_mv']:.4f}")
    print(f"noise_uv = {parameters.noise * 1e6:.2f}")
    print(f"instances = {INSTANCES}")
    if corner["name"] == "tt":
        curves(corner, parameters, population)


def curves(corner, parameters, population):
    """the datasheet's model curves at tt, into the run folder: DNL and INL of the median and the
    95th-percentile instance, and SNDR against input frequency"""
    order = np.argsort(np.maximum(population.dnl, population.inl))
    chosen = {"typical": order[len(order) // 2], "p95": order[int(0.95 * (len(order) - 1))]}
    lines = ["instance,transition,level_lsb"]
    for name, index in chosen.items():
        for k, level in enumerate(population.inputs[index] / model.LSB, start=1):
            lines.append(f"{name},{k},{level:.5f}")
    (corner["folder"] / "linearity.csv").write_text("\n".join(lines) + "\n")
    rows = ["frequency_mhz,sndr_p5_db,sndr_median_db"]
    subset = population.thresholds[:SWEEP_INSTANCES]
    for signal_bin in SWEEP_BINS:
        found = model.sndr(parameters, subset, AMPLITUDE, signal_bin, SAMPLES, PERIOD, SEED + signal_bin)
        rows.append(f"{signal_bin / SAMPLES / PERIOD / 1e6:.3f},{np.percentile(found, PERCENTILE):.3f},{np.median(found):.3f}")
    (corner["folder"] / "sndr_frequency.csv").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    sys.exit(main())

"""Spectrum of a coherent record of output codes (one code a line), drawn to a small PNG."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from cieflax import spectrum

SAMPLE_RATE = 200e6
SIGNAL_BIN = 31


def read_codes(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file (run the adc bench first)")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            codes.append(int(line))
        except ValueError:
            raise SystemExit(f"{path}:{number}: {line!r} is not a code") from None
    return np.array(codes)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes")
    parser.add_argument("png")
    parser.add_argument("--title", default="whole converter, schematic with the array extracted, tt, 200 MS/s, 96.875 MHz input")
    arguments = parser.parse_args()
    codes = read_codes(arguments.codes)
    result = spectrum.analyse(codes, SIGNAL_BIN)
    frequency = np.arange(len(result.dbfs)) * SAMPLE_RATE / len(codes) / 1e6
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(frequency[1:], -90, result.dbfs[1:], color="tab:blue", linewidth=2)
    axes.set_xlim(0, SAMPLE_RATE / 2e6)
    axes.set_ylim(-90, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(arguments.title, fontsize=9)
    axes.text(2, -12, f"{len(codes)} samples, SNDR {result.sndr_db:.1f} dB, ENOB {result.enob:.2f} bits, "
              f"SFDR {result.sfdr_db:.1f} dB", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"SNDR {result.sndr_db:.2f} dB, ENOB {result.enob:.2f} bits, SFDR {result.sfdr_db:.2f} dB: {arguments.png}")


if __name__ == "__main__":
    main()

"""The datasheet's curves from the run folders of the model and wake benches at tt, as small PNGs.

python3 tools/datasheet_plots.py --model DIR --wake DIR --out docs
"""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SIZE = (6.0, 3.2)
DPI = 110


def read_rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file (run the bench first)")
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(column not in reader.fieldnames for column in columns):
            raise SystemExit(f"{path}: expected the columns {', '.join(columns)}")
        rows = list(reader)
    if not rows:
        raise SystemExit(f"{path}: no rows")
    try:
        return [{key: (row[key] if key == "instance" else float(row[key])) for key in columns} for row in rows]
    except ValueError as error:
        raise SystemExit(f"{path}: {error}") from None


def linearity(levels):
    """DNL (62) and INL (63) in LSB of transition levels in LSB about mid-scale"""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (63,):
        raise ValueError(f"{levels.size} transition levels, not 63")
    return np.diff(levels) - 1, levels - (np.arange(1, 64) - 32)


def plot_linearity(path, out):
    rows = read_rows(path, ["instance", "transition", "level_lsb"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True)
    for name, label in (("typical", "median instance"), ("p95", "95th-percentile instance")):
        levels = [row["level_lsb"] for row in sorted(rows, key=lambda row: row["transition"]) if row["instance"] == name]
        dnl, inl = linearity(levels)
        top.step(np.arange(1, 63), dnl, where="mid", label=label)
        bottom.plot(np.arange(1, 64), inl, label=label)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("transition")
    for axis, limit in ((top, 0.7), (bottom, 0.75)):
        axis.axhline(limit, color="grey", linewidth=0.6)
        axis.axhline(-limit, color="grey", linewidth=0.6)
        axis.grid(alpha=0.3)
    top.legend(fontsize=8)
    top.set_title("after trim, model at tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_frequency(path, out):
    rows = read_rows(path, ["frequency_mhz", "sndr_p5_db", "sndr_median_db"])
    figure, axis = plt.subplots(figsize=SIZE)
    frequency = [row["frequency_mhz"] for row in rows]
    axis.plot(frequency, [row["sndr_median_db"] for row in rows], marker="o", label="median")
    axis.plot(frequency, [row["sndr_p5_db"] for row in rows], marker="s", label="5th percentile")
    axis.axhline(31.9, color="grey", linewidth=0.6)
    axis.set_xlabel("input frequency (MHz), 200 MS/s, -0.5 dBFS")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title("after trim, model at tt", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_wake(path, out):
    rows = read_rows(path, ["time_ns", "code", "settled"])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.step([row["time_ns"] for row in rows], [row["code"] for row in rows], where="post", label="output code")
    axis.plot([row["time_ns"] for row in rows], [row["settled"] for row in rows], color="grey", linewidth=0.8,
              label="code of the run that never sleeps")
    axis.set_xlabel("time after power-down release (ns)")
    axis.set_ylabel("code")
    axis.set_title("wake-up, transistors at tt", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, required=True, help="run folder of the model bench at tt")
    parser.add_argument("--wake", type=Path, required=True, help="run folder of the wake bench at tt")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    plot_linearity(arguments.model / "linearity.csv", arguments.out / "linearity_tt.png")
    plot_frequency(arguments.model / "sndr_frequency.csv", arguments.out / "sndr_frequency_tt.png")
    plot_wake(arguments.wake / "wake_codes.csv", arguments.out / "wake_tt.png")


if __name__ == "__main__":
    main()

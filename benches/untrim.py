"""Untrimmed offset and full-scale error at tt, from the committed tester histogram at the mid codes (schematic, the preamp array extracted).

The histogram is the transistor run of `make trim` named in its first line; this bench reads it again
and simulates nothing, so that the untrimmed figure costs CI no converter cycles."""

import sys
from pathlib import Path

from cieflax import testbench, trim
from cieflax.transitions import fit_line

HISTOGRAM = testbench.ROOT / "trim/histogram_tt.csv"


def main():
    corner = testbench.environment()
    if corner["name"] != "tt":
        raise SystemExit(f"the tester histogram was taken at tt, not at {corner['name'] or 'an unnamed corner'}")
    histogram = trim.read_histogram(HISTOGRAM)
    fit = fit_line(trim.transition_levels(histogram))
    made = Path(HISTOGRAM).read_text().splitlines()[0].lstrip("# ")
    print(f"* schematic, the preamp array extracted; from {HISTOGRAM.relative_to(testbench.ROOT)} ({made}), {histogram.samples} samples; "
          "not simulated in this run")
    print(f"offset_signed_lsb = {fit.offset_lsb:.4f}")
    print(f"fullscale_signed_lsb = {fit.full_scale_lsb:.4f}")
    print(f"offset_lsb = {abs(fit.offset_lsb):.4f}")
    print(f"fullscale_lsb = {abs(fit.full_scale_lsb):.4f}")


if __name__ == "__main__":
    sys.exit(main())

"""Markdown cost table for the README: whole-converter cycles of each bench (cieflax/cost.py) and the seconds
a cycle that a sign-off run's converter benches took, from the '* run' lines of their command logs."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cieflax import cost  # noqa: E402

RUN = re.compile(r"^\* run (\S+): ([\d.]+) cycles in (\d+) s, ([\d.]+) s a cycle$", re.M)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a sign-off run (build/signoff/cieflax/spec)")
    spec = parser.parse_args().spec
    logs = sorted(spec.glob("*/*/command.log"))
    if not logs:
        sys.exit(f"{spec}: no command logs")
    seconds = {}
    for log in logs:
        bench, corner = log.parent.parent.name, log.parent.name
        for name, cycles, taken, _ in RUN.findall(log.read_text()):
            seconds.setdefault(bench, []).append((corner, name, float(cycles), float(taken)))
    print("| bench | runs at each corner, cycles | corner runs | cycles in CI | seconds a cycle in this run |")
    print("|---|---|---|---|---|")
    total = 0.0
    for bench, (cycles, count) in cost.budget().items():
        total += sum(cycles) * count
        measured = seconds.get(bench, [])
        rate = ", ".join(f"{corner} {name} {taken / length:.0f}" for corner, name, length, taken in measured)
        rate = rate or ("a plain deck, not timed" if bench == "pd" else "no run in this folder")
        print(f"| `{bench}` | {' + '.join(f'{run:.1f}' for run in cycles)} | {count} | {sum(cycles) * count:.1f} | {rate} |")
    print(f"| all | | | {total:.1f} | |")


if __name__ == "__main__":
    main()

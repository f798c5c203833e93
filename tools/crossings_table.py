"""Table of the crossings runs for docs/review.md, from the outputs that `make crossings` leaves in
build/crossings/<bench>.<corner>.txt: one line a row, one column a crossing, each figure with met or
missed. A missing output, an output without rows or a row line that does not parse stops the table."""

import argparse
import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (?P<row>\S+), (?P<verdict>met|missed) on the (?P<source>[^:]+): "
                 r"(?P<figure>[-+0-9.eE]+)(?: (?P<unit>[^ (]+))? \((?P<bound>[^)]*)\) "
                 r"at (?P<corner>\S+)(?P<at> [a-z]+=[-+0-9.eE]+)?(?:[,;].*)?$")
NOT_MEASURED = re.compile(r"^row (?P<row>\S+), not measured: .* at (?P<corner>[a-z_]+)(?P<at> [a-z]+=[-+0-9.eE]+)?, "
                          r"(?P<why>.*)$")


def read(folder, benches, corners):
    """{(bench, row, at): {corner: (figure, unit, verdict, bound)}}, in the order the benches print them"""
    table = {}
    for bench in benches:
        for corner in corners:
            path = folder / f"{bench}.{corner}.txt"
            if not path.exists():
                raise SystemExit(f"{path} is missing: run make crossings")
            found = 0
            for line in path.read_text(errors="replace").splitlines():
                if not line.startswith("row "):
                    continue
                match = ROW.match(line)
                if not match:
                    stopped = NOT_MEASURED.match(line)
                    if stopped and stopped["corner"] == corner:
                        key = (bench, stopped["row"], (stopped["at"] or "").strip())
                        why = "ngspice stopped" if stopped["why"].startswith("ngspice") else "no value"
                        table.setdefault(key, {})[corner] = (None, "", why, "")
                        found += 1
                        continue
                if not match or match["corner"] != corner:
                    raise SystemExit(f"{path}: cannot read the row line {line!r}")
                key = (bench, match["row"], (match["at"] or "").strip())
                table.setdefault(key, {})[corner] = (match["figure"], match["unit"] or "", match["verdict"],
                                                     match["bound"])
                found += 1
            if not found:
                raise SystemExit(f"{path} holds no row: the bench did not run to its figures")
    return table


def markdown(table, corners):
    lines = ["| bench | row | " + " | ".join(corners) + " | bound |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for (bench, row, at), figures in table.items():
        cells = []
        for corner in corners:
            if corner not in figures:
                cells.append("not printed")
                continue
            figure, unit, verdict, _ = figures[corner]
            if figure is None:
                cells.append(f"none ({verdict})")
                continue
            cells.append(f"{float(figure):.4g} {unit}".strip() + ("" if verdict == "met" else " (missed)"))
        bound = next((value[3] for value in figures.values() if value[0] is not None), "")
        name = f"{row} ({at})" if at else row
        lines.append(f"| {bench} | {name} | " + " | ".join(cells) + f" | {bound} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=Path("build/crossings"))
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv)
    print(markdown(read(args.folder, args.benches, args.corners), args.corners))


if __name__ == "__main__":
    sys.exit(main())

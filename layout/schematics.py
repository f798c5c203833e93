"""Writes the LVS schematics of the drawn levels: the generated netlists without their wire loads.

The cparasitic lines estimate the wiring of an undrawn block; once drawn, extraction gives the wiring.
"""

import argparse
import re
from pathlib import Path

WIRE_LOAD = re.compile(r"^X\S+\s+\S+\s+\S+\s+cparasitic\b", re.IGNORECASE)


def without_wire_loads(text, source):
    kept = [line for line in text.splitlines() if not WIRE_LOAD.match(line)]
    if not any(line.lower().startswith(".subckt") for line in kept):
        raise ValueError(f"{source}: no .subckt found")
    return "\n".join(kept) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for path in arguments.netlists:
        (arguments.out / path.name).write_text(without_wire_loads(path.read_text(), path))


if __name__ == "__main__":
    main()

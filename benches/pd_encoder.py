"""Power-down current: the transistors' figure of the pd deck plus the routed encoder's leakage at this
corner (rtl/encoder_power.toml, made by the flow at 85 C for each power-down corner)."""

import os
import re
import sys
from pathlib import Path

from cieflax import testbench

# (process, vddd) of each power-down corner that the flow's leakage covers
KEYS = {("tt", 1.2): "leakage_tt_ua", ("ss", 1.08): "leakage_slow_ua", ("ff", 1.32): "leakage_fast_ua",
        ("ff", 1.08): "leakage_fast_vddd_1p08_ua"}
FIGURE = re.compile(r"(?m)^transistor_ua = ([-+0-9.eE]+)\s*$")


def leakage_key(process, vddd, temperature):
    if abs(temperature - 85) > 0.5:
        raise ValueError(f"the encoder's leakage is known at 85 C only, not {temperature:g} C")
    for (known, supply), key in KEYS.items():
        if known == process and abs(supply - vddd) < 1e-6:
            return key
    raise ValueError(f"the encoder's leakage is not known at {process} with VDDD {vddd:g} V")


def transistor_current(log_text):
    found = FIGURE.findall(log_text)
    if len(found) != 1:
        raise ValueError(f"the pd deck's log holds {len(found)} 'transistor_ua = number' lines, not one")
    return float(found[0])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        process, vddd = os.environ["SIGNOFF_PROCESS"], float(os.environ.get("SIGNOFF_VDDD", os.environ["SIGNOFF_VDD"]))
        temperature = float(os.environ["SIGNOFF_TEMP"])
        transistors = transistor_current((folder / "run.log").read_text(errors="replace"))
        key = leakage_key(process, vddd, temperature)
        encoder = testbench.encoder_power()[key]
    except (KeyError, OSError, ValueError) as error:
        print(f"pd_encoder: {error}", file=sys.stderr)
        return 1
    print(f"* the routed encoder's leakage from rtl/encoder_power.toml ({key})")
    print(f"encoder_ua = {encoder:.4f}")
    print(f"current_ua = {transistors + encoder:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

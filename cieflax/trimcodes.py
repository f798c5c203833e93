"""The trim codes that the converter benches apply (trim/codes.toml)."""

import tomllib
from pathlib import Path

PATH = Path(__file__).resolve().parent.parent / "trim/codes.toml"


def read(path=PATH):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    codes = []
    for key in ("trim_top", "trim_bottom"):
        value = table.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= 63:
            raise ValueError(f"{path}: {key} must be a whole number from 0 to 63, not {value!r}")
        codes.append(value)
    return tuple(codes)

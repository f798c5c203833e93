import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATED = ["preamp_array.sp", "preamp_array_wl.sp", "ladder.sp", "cieflax_adc.sp", "preamp_slice7.sp"]


def test_committed_netlists_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools/netlists.py"), str(tmp_path)], check=True)
    for name in GENERATED:
        assert (tmp_path / name).read_text() == (ROOT / "cir" / name).read_text(), f"cir/{name} is stale: run make netlists"


def test_every_trim_tap_reaches_vrefp_through_two_switches_that_decode_its_code(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools/netlists.py"), str(tmp_path)], check=True)
    lines = (tmp_path / "ladder.sp").read_text().splitlines()
    for string, prefix in (("P", "GT"), ("N", "GB")):
        switches = [line.split() for line in lines if line.startswith((f"XM{string}C", f"XM{string}F"))]
        assert len(switches) == 72
        by_drain = {words[1]: words for words in switches}
        for code in range(64):
            fine = by_drain[f"{string}T{code}"]
            coarse = by_drain[fine[3]]
            assert coarse[3] == "VREFP", code
            assert (fine[2], coarse[2]) == (f"{prefix}F{code % 8}", f"{prefix}C{code // 8}"), code
        for line in [f"{prefix}{kind}{value}" for kind in "CF" for value in range(8)]:
            assert any(words[:5] == [f"XM{line}P0", line, "PDB", "VDDA", "VDDA"] for words in map(str.split, lines)), line

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATED = ["preamp_array.sp", "ladder.sp", "cieflax_adc.sp", "preamp_slice7.sp"]


def test_committed_netlists_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools/netlists.py"), str(tmp_path)], check=True)
    for name in GENERATED:
        assert (tmp_path / name).read_text() == (ROOT / "cir" / name).read_text(), f"cir/{name} is stale: run make netlists"


def test_every_path_of_a_tap_tree_has_six_switches(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools/netlists.py"), str(tmp_path)], check=True)
    switches = [line.split() for line in (tmp_path / "ladder.sp").read_text().splitlines() if line.startswith("XMP")]
    switches = [words for words in switches if words[0][3].isdigit()]
    assert len(switches) == 126
    downward = {}
    for words in switches:
        downward.setdefault(words[1], []).append(words[3])
    for tap in ["PH72"] + [f"PT{j}" for j in range(1, 64)]:
        node, steps = tap, 0
        while node != "VREFP":
            (node,) = downward[node]
            steps += 1
        assert steps == 6, tap

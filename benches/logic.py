"""Encoder logic: the RTL against its reference (cieflax/encoding.py) in Verilator, and its reset test in Icarus.

The self-checking bench (benches/encoder_check.sv) runs a fixed, counted vector set back to back, a new
word every cycle, and checks each output two cycles after its word: every ideal code, every single
bubble, every adjacent and every one-apart double bubble, a fixed-seed sample of wider double bubbles,
the all-zeros and all-ones words, two alternating words and fixed-seed random words. The reset test
(benches/encoder_reset.sv) starts every register and input unknown and counts unknown output bits while
reset is held and until the pipeline has filled after its release. Both are built from source in the
run folder. Prints failures, vectors, reset_samples and reset_unknowns; any tool, build or load failure
exits non-zero.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from cieflax import encoding

ROOT = Path(__file__).resolve().parent.parent
ENCODER = ROOT / "rtl/encoder.sv"
CHECK_BENCH = ROOT / "benches/encoder_check.sv"
RESET_BENCH = ROOT / "benches/encoder_reset.sv"
SEED = 2026
SEPARATED = 2048
RANDOM = 1024
SHOWN = 10

OUTPUT = re.compile(r"out (\d+) (\S+)")
CHECKED = re.compile(r"checked (\d+) failures (\d+)")
SAMPLE = re.compile(r"sample (\d+) (held|released) (\d+) (\S+) (\d+)")
RESET_TOTAL = re.compile(r"reset samples (\d+) unknowns (\d+)")
# the simulators' own closing lines: Verilator's report, Icarus's $finish
CHATTER = (re.compile(r"- .*"), re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)"))
WORD = re.compile(r"[01xzXZ]{6}")


def flipped(words, flips):
    """every word (..., 63) with each flip pattern (m, 63) applied, as (n * m, 63)"""
    return (words[:, None, :] ^ flips[None, :, :]).reshape(-1, encoding.LINES)


def vector_set(seed=SEED):
    """the fixed vector set: words (N, 63) of 0/1 (column k - 1 = T<k>) and the kind of each, shuffled
    by the seed so that neighbouring vectors seldom share a code and a latency error shows"""
    generator = np.random.default_rng(seed)
    ideal = encoding.ideal(np.arange(encoding.CODES))
    lines = np.eye(encoding.LINES, dtype=np.uint8)
    # wider pairs: every (code, j, k) with k - j >= 3, sampled without replacement
    low, high = np.triu_indices(encoding.LINES, k=3)
    picks = generator.choice(encoding.CODES * low.size, size=SEPARATED, replace=False)
    code, pair = np.divmod(picks, low.size)
    separated = ideal[code] ^ lines[low[pair]] ^ lines[high[pair]]
    alternating = np.arange(encoding.LINES) % 2
    groups = {
        "ideal": ideal,
        "out_of_range": np.array([np.zeros(encoding.LINES), np.ones(encoding.LINES)], dtype=np.uint8),
        "alternating": np.array([alternating, 1 - alternating], dtype=np.uint8),
        "single": flipped(ideal, lines),
        "adjacent": flipped(ideal, lines[:-1] | lines[1:]),
        "one_apart": flipped(ideal, lines[:-2] | lines[2:]),
        "separated": separated,
        "random": generator.integers(0, 2, (RANDOM, encoding.LINES), dtype=np.uint8),
    }
    words = np.concatenate(list(groups.values()))
    kinds = np.concatenate([[name] * len(group) for name, group in groups.items()])
    order = generator.permutation(len(words))
    return words[order], kinds[order]


def write_vectors(path, words, expected):
    """one vector a line: index, t[62] .. t[0], expected d5 .. d0"""
    rows = bits(words)
    Path(path).write_text("".join(f"{n} {row} {int(code):06b}\n" for n, (row, code) in enumerate(zip(rows, expected))))


def bits(words):
    """each word (n, 63) as a string, t[62] first"""
    words = np.asarray(words, dtype=np.uint8).reshape(-1, encoding.LINES)
    text = (words[:, ::-1] + ord("0")).astype(np.uint8).tobytes().decode()
    return [text[n:n + encoding.LINES] for n in range(0, len(text), encoding.LINES)]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ValueError(f"{name} is not on PATH: the encoder bench cannot be built")
    return path


def run(command, folder, log):
    """run a build or simulation in folder, its output kept in log; a non-zero exit raises"""
    done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (Path(folder) / log).write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ValueError(f"{Path(command[0]).name} failed (exit {done.returncode}, {log}): "
                         f"{(done.stdout + done.stderr).strip()[-600:]}")
    return done.stdout


def build_check(folder, encoder=ENCODER):
    """the self-checking bench compiled by Verilator in folder/check; returns the binary"""
    verilator = tool("verilator")
    # -O0: compiling Verilator's run-time library costs far more than the run itself
    run([verilator, "--binary", "-j", "2", "--Mdir", "check", "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
         "--top-module", "encoder_check", "-o", "encoder_check", str(CHECK_BENCH), str(encoder)],
        folder, "check_build.log")
    binary = Path(folder) / "check/encoder_check"
    if not binary.is_file():
        raise ValueError(f"verilator left no {binary}")
    return binary


def simulate_check(binary, folder, count, vectors="vectors.txt"):
    return run([str(binary), f"+vectors={vectors}", f"+count={count}"], folder, "check.log")


def lines_of(text, patterns):
    """(pattern index, match) for each line; a line that no pattern or tool report matches raises"""
    for line in text.splitlines():
        line = line.strip()
        if not line or any(chatter.fullmatch(line) for chatter in CHATTER):
            continue
        for which, pattern in enumerate(patterns):
            match = pattern.fullmatch(line)
            if match:
                yield which, match
                break
        else:
            raise ValueError(f"unparsed line in the simulator's output: {line[:120]!r}")


def parse_check(text, expected):
    """mismatch of each vector (bool array) from the bench's output; short, reordered or garbled output raises"""
    expected = np.asarray(expected)
    words, summary = [], None
    for which, match in lines_of(text, (OUTPUT, CHECKED)):
        if which == 0:
            index, word = int(match[1]), match[2]
            if index != len(words):
                raise ValueError(f"output of vector {index} where {len(words)} was due")
            if not WORD.fullmatch(word):
                raise ValueError(f"output of vector {index} is not a 6-bit word: {word!r}")
            words.append(word.lower())
        elif summary is not None:
            raise ValueError("the bench reported its count twice")
        else:
            summary = int(match[1]), int(match[2])
    if summary is None:
        raise ValueError(f"the bench printed no count ({len(words)} outputs seen)")
    if summary[0] != expected.size or len(words) != expected.size:
        raise ValueError(f"{len(words)} outputs and a count of {summary[0]} for {expected.size} vectors")
    mismatch = np.array([word != f"{int(code):06b}" for word, code in zip(words, expected)], dtype=bool)
    if mismatch.sum() != summary[1]:
        raise ValueError(f"the bench counted {summary[1]} failures, its outputs show {mismatch.sum()}")
    return mismatch, words


def check(folder, words, encoder=ENCODER):
    """build and run the bench on words; (expected codes, mismatch of each, output words)"""
    expected = encoding.encode(words)
    write_vectors(Path(folder) / "vectors.txt", words, expected)
    binary = build_check(folder, encoder)
    mismatch, outputs = parse_check(simulate_check(binary, folder, len(expected)), expected)
    return expected, mismatch, outputs


def parse_reset(text):
    """(samples, unknown bits) from the reset test's output; no sample, or a count that disagrees, raises"""
    samples, total = [], None
    for which, match in lines_of(text, (SAMPLE, RESET_TOTAL)):
        if which == 0:
            index, phase, word, unknown = int(match[1]), match[2], match[4], int(match[5])
            if index != len(samples):
                raise ValueError(f"reset sample {index} where {len(samples)} was due")
            if not WORD.fullmatch(word):
                raise ValueError(f"reset sample {index} is not a 6-bit word: {word!r}")
            if unknown != sum(bit not in "01" for bit in word):
                raise ValueError(f"reset sample {index} counts {unknown} unknown bits in {word}")
            samples.append((phase, unknown))
        elif total is not None:
            raise ValueError("the reset test reported its totals twice")
        else:
            total = int(match[1]), int(match[2])
    if total is None:
        raise ValueError(f"the reset test printed no totals ({len(samples)} samples seen)")
    phases = {phase for phase, _ in samples}
    if total[0] != len(samples) or phases != {"held", "released"}:
        raise ValueError(f"the reset test reports {total[0]} samples and printed {len(samples)} "
                         f"({', '.join(sorted(phases)) or 'none'}): it must sample reset held and released")
    unknowns = sum(unknown for _, unknown in samples)
    if unknowns != total[1]:
        raise ValueError(f"the reset test counted {total[1]} unknown bits, its samples show {unknowns}")
    return len(samples), unknowns


def reset_test(folder, encoder=ENCODER):
    """(samples, unknown output bits) of the reset test built by Icarus in folder"""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-s", "encoder_reset", "-o", "reset.vvp",
         str(RESET_BENCH), str(encoder)], folder, "reset_build.log")
    return parse_reset(run([vvp, "-n", "reset.vvp"], folder, "reset.log"))


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise SystemExit("SIGNOFF_DIR is not set: run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    words, kinds = vector_set()
    try:
        expected, mismatch, outputs = check(folder, words)
        samples, unknowns = reset_test(folder)
    except ValueError as error:
        raise SystemExit(f"logic: {error}") from None
    counts = ", ".join(f"{kind} {np.sum(kinds == kind)} ({np.sum(mismatch & (kinds == kind))} failed)"
                       for kind in np.unique(kinds))
    print(f"* rtl/encoder.sv in Verilator against cieflax/encoding.py, seed {SEED}: {counts}")
    for n in np.flatnonzero(mismatch)[:SHOWN]:
        print(f"* mismatch at vector {n} ({kinds[n]}): t[62:0] {bits(words[n])[0]} gave {outputs[n]}, "
              f"expected {int(expected[n]):06b}")
    print(f"* reset test in Icarus: {samples} samples of d, reset held and after its release")
    print(f"vectors = {len(expected)}")
    print(f"failures = {int(mismatch.sum())}")
    print(f"reset_samples = {samples}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    sys.exit(main())

"""The encoder bench: its vector set, its reading of the simulators' output, and the real benches on the RTL."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cieflax import encoding

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

FINISH = "- benches/encoder_check.sv:53: Verilog $finish\n- S i m u l a t i o n   R e p o r t: Verilator\n"


def bench_output(words, failures=None):
    """what the self-checking bench prints for these output words"""
    failures = 0 if failures is None else failures
    lines = [f"out {n} {word}" for n, word in enumerate(words)]
    return "\n".join(lines + [f"checked {len(words)} failures {failures}"]) + "\n" + FINISH


def reset_output(samples):
    """what the reset test prints for samples of (phase, word)"""
    lines = [f"sample {n} {phase} {n // 2} {word} {sum(bit not in '01' for bit in word)}"
             for n, (phase, word) in enumerate(samples)]
    unknowns = sum(int(line.split()[-1]) for line in lines)
    return "\n".join(lines + [f"reset samples {len(samples)} unknowns {unknowns}",
                              "benches/encoder_reset.sv:53: $finish called at 50000 (1ps)"]) + "\n"


EXPECTED = np.array([5, 63, 0, 17])
GOOD = ["000101", "111111", "000000", "010001"]
RESET = [("held", "000000")] * 4 + [("released", "000000")] * 2 + [("released", "000111")] * 2


def hamming(words):
    """(n, 64) lines that differ between each word and each ideal code"""
    return (words[:, None, :] != encoding.ideal(np.arange(64))[None]).sum(axis=-1)


def test_the_vector_set_is_fixed_and_counted():
    words, kinds = logic.vector_set()
    again, _ = logic.vector_set()
    assert np.array_equal(words, again)
    counts = {kind: int(np.sum(kinds == kind)) for kind in np.unique(kinds)}
    assert counts == {"ideal": 64, "out_of_range": 2, "alternating": 2, "single": 64 * 63, "adjacent": 64 * 62,
                      "one_apart": 64 * 61, "separated": logic.SEPARATED, "random": logic.RANDOM}
    assert words.shape == (sum(counts.values()), 63)
    assert sorted(encoding.encode(words[kinds == "ideal"])) == list(range(64))
    # each single bubble one line off an ideal code; the flips beside a transition give the ideal
    # codes either side of it, so 2 x 62 of them repeat
    single = words[kinds == "single"]
    assert np.all(np.any(hamming(single) == 1, axis=1))
    assert len(np.unique(single, axis=0)) == 64 * 63 - 2 * 62
    for kind in ("adjacent", "one_apart", "separated"):
        assert np.all(np.any(hamming(words[kinds == kind]) == 2, axis=1))


def test_neighbouring_vectors_seldom_share_a_code():
    words, _ = logic.vector_set()
    codes = encoding.encode(words)
    assert np.mean(codes[1:] != codes[:-1]) > 0.9


def test_vector_lines_carry_index_word_and_code(tmp_path):
    words = encoding.ideal(np.array([3, 62]))
    logic.write_vectors(tmp_path / "v.txt", words, [3, 62])
    lines = (tmp_path / "v.txt").read_text().splitlines()
    assert lines[0] == "0 " + "0" * 60 + "111 000011"
    assert lines[1] == "1 0" + "1" * 62 + " 111110"


def test_outputs_that_match_count_no_failure():
    mismatch, outputs = logic.parse_check(bench_output(GOOD), EXPECTED)
    assert not mismatch.any() and outputs == GOOD


def test_each_wrong_or_unknown_output_counts_once():
    words = ["000101", "111110", "0x0000", "010001"]
    mismatch, _ = logic.parse_check(bench_output(words, failures=2), EXPECTED)
    assert list(mismatch) == [False, True, True, False]


def test_fewer_outputs_than_vectors_fail():
    with pytest.raises(ValueError, match="3 outputs"):
        logic.parse_check(bench_output(GOOD[:3]), EXPECTED)


def test_a_run_without_its_count_fails():
    text = "\n".join(f"out {n} {word}" for n, word in enumerate(GOOD)) + "\n"
    with pytest.raises(ValueError, match="no count"):
        logic.parse_check(text, EXPECTED)


def test_a_garbled_output_line_fails():
    for bad in ("out 1 11111", "out 1 1111112", "out one 111111", "Segmentation fault"):
        text = bench_output(GOOD).replace("out 1 111111", bad)
        with pytest.raises(ValueError, match="6-bit|unparsed"):
            logic.parse_check(text, EXPECTED)


def test_outputs_out_of_order_fail():
    text = bench_output(GOOD).replace("out 1 111111\nout 2 000000", "out 2 000000\nout 1 111111")
    with pytest.raises(ValueError, match="vector 2 where 1"):
        logic.parse_check(text, EXPECTED)


def test_a_bench_count_unlike_its_outputs_fails():
    with pytest.raises(ValueError, match="counted 1 failures"):
        logic.parse_check(bench_output(GOOD, failures=1), EXPECTED)
    with pytest.raises(ValueError, match="count of 5"):
        logic.parse_check(bench_output(GOOD).replace("checked 4", "checked 5"), EXPECTED)


def test_reset_samples_are_counted():
    assert logic.parse_reset(reset_output(RESET)) == (8, 0)
    unknown = RESET[:5] + [("released", "xxxxxx")] + RESET[6:]
    assert logic.parse_reset(reset_output(unknown)) == (8, 6)
    held = [("held", "0z0000")] + RESET[1:]
    assert logic.parse_reset(reset_output(held)) == (8, 1)


def test_a_reset_test_without_samples_fails():
    with pytest.raises(ValueError, match="must sample"):
        logic.parse_reset(reset_output([]))
    with pytest.raises(ValueError, match="must sample"):
        logic.parse_reset(reset_output(RESET[:4]))
    with pytest.raises(ValueError, match="no totals"):
        logic.parse_reset("")


def test_a_reset_sample_that_miscounts_fails():
    text = reset_output(RESET).replace("sample 5 released 2 000000 0", "sample 5 released 2 00x000 0")
    with pytest.raises(ValueError, match="counts 0 unknown"):
        logic.parse_reset(text)
    with pytest.raises(ValueError, match="unparsed"):
        logic.parse_reset(reset_output(RESET).replace("sample 3", "sampl 3"))


def test_a_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ValueError, match="verilator is not on PATH"):
        logic.check(tmp_path, encoding.ideal(np.arange(4)))
    with pytest.raises(ValueError, match="iverilog is not on PATH"):
        logic.reset_test(tmp_path)


def test_the_bench_exits_non_zero_without_its_tools(tmp_path):
    env = {"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures =" not in done.stdout and "verilator is not on PATH" in done.stderr


@pytest.fixture(scope="module")
def tools():
    for name in ("verilator", "iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not installed: the encoder bench cannot be built")


def known_words():
    """the known answers of tests/test_encoding.py, and the RTL's codes for them"""
    def flipped(code, lines):
        word = encoding.ideal(code).copy()
        for k in lines:
            word[k - 1] ^= 1
        return word
    pairs = [(flipped(40, [20]), 40), (flipped(31, [56]), 31), (flipped(30, [20, 21]), 18),
             (flipped(30, [20, 22]), 21), (np.ones(63, np.uint8), 63), (np.zeros(63, np.uint8), 0)]
    return np.array([word for word, _ in pairs]), [code for _, code in pairs]


@pytest.fixture(scope="module")
def built(tools, tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    words, _ = logic.vector_set()
    known, codes = known_words()
    words = np.concatenate([known, words[:300]])
    expected, mismatch, outputs = logic.check(folder, words)
    return folder, words, expected, mismatch, outputs, codes


def test_the_rtl_meets_its_reference_on_a_short_set(built):
    _, words, expected, mismatch, outputs, codes = built
    assert len(outputs) == len(words) == 306
    assert not mismatch.any()
    assert [int(word, 2) for word in outputs[:len(codes)]] == codes


def test_a_vector_file_cut_short_stops_the_bench(built):
    folder, words, expected, *_ = built
    path = folder / "vectors.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-1]))
    with pytest.raises(ValueError, match="exit"):
        logic.simulate_check(folder / "check/encoder_check", folder, len(words))
    path.write_text("".join(lines[:100] + lines[101:]))
    with pytest.raises(ValueError, match="exit"):
        logic.simulate_check(folder / "check/encoder_check", folder, len(words))


def test_a_build_error_fails(tools, tmp_path):
    broken = tmp_path / "encoder.sv"
    broken.write_text((ROOT / "rtl/encoder.sv").read_text().replace("endmodule", ""))
    with pytest.raises(ValueError, match="verilator failed"):
        logic.build_check(tmp_path, broken)
    with pytest.raises(ValueError, match="iverilog failed"):
        logic.reset_test(tmp_path, broken)


def test_an_output_a_cycle_early_is_caught(tools, tmp_path):
    # without the Gray register the code reaches the output register a cycle early
    register = "  always_ff @(negedge clk or negedge rst_n)\n    if (!rst_n) gray_q <= '0;\n    else        gray_q <= gray;\n"
    source = (ROOT / "rtl/encoder.sv").read_text()
    assert register in source
    early = tmp_path / "encoder.sv"
    early.write_text(source.replace(register, "  assign gray_q = gray;\n"))
    words, _ = logic.vector_set()
    _, mismatch, _ = logic.check(tmp_path, words[:200], early)
    assert mismatch.sum() > 150


def test_the_reset_test_on_the_rtl(tools, tmp_path):
    samples, unknowns = logic.reset_test(tmp_path)
    assert samples == 16 and unknowns == 0


def test_the_reset_test_catches_a_register_without_reset(tools, tmp_path):
    source = (ROOT / "rtl/encoder.sv").read_text()
    assert "if (!rst_n) gray_q <= '0;" in source
    unreset = tmp_path / "encoder.sv"
    unreset.write_text(source.replace("if (!rst_n) gray_q <= '0;", "if (1'b0) gray_q <= '0;"))
    samples, unknowns = logic.reset_test(tmp_path, unreset)
    # the output of the first cycle after the release, both its samples, comes from the Gray register,
    # which took the unknown word of the last falling edge under reset
    assert samples == 16 and unknowns == 12

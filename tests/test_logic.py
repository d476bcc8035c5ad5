"""Tests of the logic bench's own code (benches/logic.py): its reading of the two Icarus logs and its
decisions, and one run of the real bench on rtl/capcode.sv.

Known answers: logs with a set count of failed codes and unknown bits.  Refusals: a missing figure, a
garbled or unknown line, codes other than 256, MISMATCH lines that disagree with the count, a figure
printed twice, a reset log with no sample, and an RTL that does not compile.  The real run needs Icarus:
if iverilog is missing it fails, it is not skipped.
"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

FINISH = "benches/logic_tb.sv:119: $finish called at 256000 (1ps)"
MISS = "MISMATCH band 00 (22 kHz) t 0: expected 110100111 (N 304) got 110101111 (sum 312): differs sum"
RESET_FINISH = "benches/logic_reset_tb.sv:50: $finish called at 1000000 (1ps)"


def bench_log(mismatches=0, codes=256, misses=0):
    return "\n".join([MISS] * misses + [f"mismatches = {mismatches}", f"codes = {codes}", FINISH]) + "\n"


def reset_log(unknown=0, wrong=0, samples=("110100111",) * 5):
    lines = [f"SAMPLE time {t} ns n {word}" for t, word in zip((0, 1, 10, 100, 1000), samples)]
    return "\n".join(lines + [f"unknown_bits = {unknown}", f"reset_wrong_bits = {wrong}", RESET_FINISH]) + "\n"


def test_clean_bench_log():
    assert logic.parse_bench(bench_log()) == 0


def test_bench_log_with_failed_codes():
    assert logic.parse_bench(bench_log(mismatches=3, misses=3)) == 3


def test_reset_log_known_answer():
    assert logic.parse_reset(reset_log()) == (0, 0)
    samples = ("xxxxxxxxx", "1101001xx", "110100111", "110100111", "110100111")
    assert logic.parse_reset(reset_log(unknown=9, wrong=0, samples=samples)) == (9, 0)
    assert logic.parse_reset(reset_log(unknown=0, wrong=2)) == (0, 2)


@pytest.mark.parametrize("drop", ["mismatches = 0", "codes = 256"])
def test_missing_bench_line_fails(drop):
    text = bench_log().replace(drop + "\n", "")
    with pytest.raises(logic.BenchError, match="no line"):
        logic.parse_bench(text)


@pytest.mark.parametrize("drop", ["unknown_bits = 0", "reset_wrong_bits = 0"])
def test_missing_reset_line_fails(drop):
    with pytest.raises(logic.BenchError, match="no line"):
        logic.parse_reset(reset_log().replace(drop + "\n", ""))


@pytest.mark.parametrize("garbled", ["mismatches = none", "mismatches = -1", "mismatches=0", "mismatches = 0.5",
                                     "mismatches = 0 codes", "", "MISMATCH band 0 t 3",
                                     "ERROR: capcode.sv:12: something"])
def test_garbled_bench_line_fails(garbled):
    # the figure's line replaced by a garbled one (an empty line included), and the garbled line added
    # to a clean log: both must fail
    with pytest.raises(logic.BenchError):
        logic.parse_bench(bench_log().replace("mismatches = 0\n", garbled + "\n"))
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.parse_bench(bench_log() + garbled + "\n")


@pytest.mark.parametrize("garbled", ["unknown_bits = x", "SAMPLE time 0 ns n 1101", "unknown_bits = 12"])
def test_garbled_reset_line_fails(garbled):
    text = reset_log().replace("unknown_bits = 0\n", garbled + "\n") if garbled.startswith("unknown") \
        else reset_log() + garbled + "\n"
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


@pytest.mark.parametrize("codes", [0, 255, 257, 512])
def test_codes_other_than_256_fails(codes):
    with pytest.raises(logic.BenchError, match="codes"):
        logic.parse_bench(bench_log(codes=codes))


def test_mismatch_lines_must_agree_with_the_count():
    with pytest.raises(logic.BenchError, match="MISMATCH lines"):
        logic.parse_bench(bench_log(mismatches=0, misses=1))
    with pytest.raises(logic.BenchError, match="MISMATCH lines"):
        logic.parse_bench(bench_log(mismatches=2, misses=1))


def test_figure_printed_twice_fails():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_bench(bench_log() + "mismatches = 0\n")


def test_reset_log_without_samples_fails():
    with pytest.raises(logic.BenchError, match="SAMPLE"):
        logic.parse_reset(reset_log(samples=()))


def test_empty_logs_fail():
    with pytest.raises(logic.BenchError):
        logic.parse_bench("")
    with pytest.raises(logic.BenchError):
        logic.parse_reset("")


def test_source_tree_is_refused():
    with pytest.raises(logic.BenchError, match="source tree"):
        logic.folder_of(str(ROOT / "benches"))
    with pytest.raises(logic.BenchError, match="source tree"):
        logic.folder_of(str(ROOT))


def test_rtl_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "capcode.sv"
    broken.write_text("module capcode (input logic [1:0] band, input logic [5:0] trim, output logic [8:0] n);\n"
                      "  assign n = ;\nendmodule\n")
    monkeypatch.setattr(logic, "DUT", broken)
    with pytest.raises(logic.BenchError, match="iverilog"):
        logic.simulate("logic_tb", logic.BENCH_TB, tmp_path)


def test_real_bench_on_the_rtl(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--dir", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["mismatches = 0", "unknown_bits = 0", "reset_wrong_bits = 0"]

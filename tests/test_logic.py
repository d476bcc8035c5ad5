"""Tests of the logic bench's own code (benches/logic.py): its reading of the two Icarus logs and its
decisions, and one run of the real bench on rtl/capcode.sv.

Known answers: logs with a set count of failed samples and unknown bits.  Refusals: a missing figure, a
garbled or unknown line (a MISMATCH or SAMPLE line of the old form without pd, ofs, p and d included),
codes other than 256, mode_codes other than 128, MISMATCH lines that disagree with the count, a figure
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

FINISH = "benches/logic_tb.sv:189: $finish called at 384000 (1ps)"
MISS = ("MISMATCH band 00 (22 kHz) t 0 pd 1 ofs -6: n expected 110100000 (N 297) got 110100000 (sum 297),"
        " p expected 1 got 1, d expected 111010 got 010111 (steps 23): d-differs dac-steps")
MISS_N = ("MISMATCH band 00 (22 kHz) t 2 pd 0 ofs 7: n expected 110100111 (N 304) got 110101111 (sum 312),"
          " p expected 0 got 0, d expected 000111 got 000111 (steps 7): n-differs sum")
RESET_FINISH = "benches/logic_reset_tb.sv:66: $finish called at 1000000 (1ps)"
RESET_SAMPLE = "n 110100000 p 0 d 000000"


def bench_log(mismatches=0, codes=256, mode_codes=128, misses=0):
    return "\n".join([MISS] * misses + [f"mismatches = {mismatches}", f"codes = {codes}",
                                          f"mode_codes = {mode_codes}", FINISH]) + "\n"


def reset_log(unknown=0, wrong=0, samples=(RESET_SAMPLE,) * 5):
    lines = [f"SAMPLE time {t} ns {word}" for t, word in zip((0, 1, 10, 100, 1000), samples)]
    lines += [f"unknown_bits = {unknown}", f"reset_wrong_bits = {wrong}", RESET_FINISH]
    return "\n".join(lines) + "\n"


def test_clean_bench_log():
    assert logic.parse_bench(bench_log()) == 0


def test_bench_log_with_failed_codes():
    assert logic.parse_bench(bench_log(mismatches=3, misses=3)) == 3
    # a failed n and a failed d are both counted
    assert logic.parse_bench(MISS_N + "\n" + bench_log(mismatches=2, misses=1)) == 2


def test_every_sample_may_fail_but_no_more():
    assert logic.parse_bench(bench_log(mismatches=384, misses=384)) == 384
    with pytest.raises(logic.BenchError, match="exceeds"):
        logic.parse_bench(bench_log(mismatches=385, misses=385))


def test_reset_log_known_answer():
    assert logic.parse_reset(reset_log()) == (0, 0)
    samples = ("n xxxxxxxxx p x d xxxxxx", "n 1101000xx p z d 0000zz") + (RESET_SAMPLE,) * 3
    assert logic.parse_reset(reset_log(unknown=16, wrong=0, samples=samples)) == (16, 0)
    assert logic.parse_reset(reset_log(unknown=0, wrong=2)) == (0, 2)


@pytest.mark.parametrize("drop", ["mismatches = 0", "codes = 256", "mode_codes = 128"])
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
                                     "MISMATCH band 00 (22 kHz) t 0: expected 110100111 got 110101111",   # old form
                                     "MISMATCH band 00 (22 kHz) t 0 pd x ofs 3: d-differs",
                                     "MISMATCH band 00 (22 kHz) t 0 pd 1 ofs: d-differs",
                                     "ERROR: capcode.sv:12: something"])
def test_garbled_bench_line_fails(garbled):
    # the figure's line replaced by a garbled one (an empty line included), and the garbled line added
    # to a clean log: both must fail
    with pytest.raises(logic.BenchError):
        logic.parse_bench(bench_log().replace("mismatches = 0\n", garbled + "\n"))
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.parse_bench(bench_log() + garbled + "\n")


@pytest.mark.parametrize("garbled", ["unknown_bits = x", "SAMPLE time 0 ns n 1101", "unknown_bits = 17",
                                     "SAMPLE time 0 ns n 110100000",
                                     "SAMPLE time 0 ns n 110100000 p 0",
                                     "SAMPLE time 0 ns n 110100000 p 0 d 00000",
                                     "SAMPLE time 0 ns n 110100000 p 01 d 000000",
                                     "SAMPLE time 0 ns n 110100000 d 000000 p 0"])
def test_garbled_reset_line_fails(garbled):
    text = reset_log().replace("unknown_bits = 0\n", garbled + "\n") if garbled.startswith("unknown") \
        else reset_log() + garbled + "\n"
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


@pytest.mark.parametrize("codes", [0, 255, 257, 512])
def test_codes_other_than_256_fails(codes):
    with pytest.raises(logic.BenchError, match="codes"):
        logic.parse_bench(bench_log(codes=codes))


@pytest.mark.parametrize("mode_codes", [0, 64, 127, 129, 256])
def test_mode_codes_other_than_128_fails(mode_codes):
    with pytest.raises(logic.BenchError, match="mode_codes"):
        logic.parse_bench(bench_log(mode_codes=mode_codes))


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
    broken.write_text("module capcode (input logic [1:0] band, input logic [5:0] trim, input logic pd,\n"
                      "  input logic [5:0] ofs, output logic [8:0] n, output logic p,\n"
                      "  output logic [5:0] d);\n"
                      "  assign n = ;\nendmodule\n")
    monkeypatch.setattr(logic, "DUT", broken)
    with pytest.raises(logic.BenchError, match="iverilog"):
        logic.simulate("logic_tb", logic.BENCH_TB, tmp_path)


def test_real_bench_on_the_rtl(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--dir", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["mismatches = 0", "unknown_bits = 0", "reset_wrong_bits = 0"]

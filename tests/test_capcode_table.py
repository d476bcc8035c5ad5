"""Tests of the capcode table generator (rtl/gen_capcode_table.py), the reference model of the code logic."""

import importlib.util
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
GEN = ROOT / "rtl" / "gen_capcode_table.py"

spec = importlib.util.spec_from_file_location("gen_capcode_table", GEN)
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)

GROUPS = (1, 2, 4, 8, 16, 32, 64, 128, 137)


def test_selected_sum_equals_n_at_every_code():
    rows = gen.table()
    assert len(rows) == 4 * 64
    for band, t, n, word in rows:
        total = sum(g for k, g in enumerate(GROUPS) if (word >> k) & 1)
        assert total == n, (band, t, n, f"{word:09b}")
        assert gen.N_MIN <= n <= gen.N_MAX <= 392
        # group 137 is used exactly when N does not fit the binary groups
        assert ((word >> 8) & 1) == (1 if n >= 256 else 0)


# Expected N at t = 0: round((116 + 17) * 52 / fband - 17) plus the per-band adjustment of the table.
@pytest.mark.parametrize("band,base", [(0, 297), (1, 199), (2, 148), (3, 116)])
def test_n_at_zero_trim(band, base):
    assert (gen.N52, gen.N_OFF) == (116, 17.0)
    assert gen.count(band, 0) == base + gen.ADJ[band]


def test_ends_of_the_range():
    assert gen.count(3, -24) == 86 + gen.ADJ[3]      # 133 * 2^(-24/64) - 17 = 85.6
    assert gen.count(0, 24) == 391 + gen.ADJ[0]      # 133 * 52/22 * 2^(24/64) - 17 = 390.7


def test_the_offset_scales_the_effective_count():
    # N + N_OFF, not N, goes as 2^(t/64) and 52 kHz / fband (before rounding and the residues)
    for band in range(4):
        for t in (-24, -7, 0, 13, 24):
            x = gen.nb(band) * 2.0 ** (t / 64.0)
            assert abs(gen.count(band, t) - gen.ADJ[band] - (x - gen.N_OFF)) <= 0.5


@pytest.mark.parametrize("band", [0, 1, 2, 3])
def test_saturation_beyond_24(band):
    for t in range(-32, -24):
        assert gen.count(band, t) == gen.count(band, -24)
    for t in range(25, 32):
        assert gen.count(band, t) == gen.count(band, 24)
    # inside the range every step of t moves N by at most one step of 2^(1/64) (plus rounding)
    for t in range(-24, 24):
        a, b = gen.count(band, t), gen.count(band, t + 1)
        assert a <= b <= math.ceil(a * 2 ** (1 / 64)) + 1


def test_monotonic_in_band_order():
    # a lower band asks for more capacitance at every trim code
    for t in range(-32, 32):
        ns = [gen.count(b, t) for b in (3, 2, 1, 0)]
        assert ns == sorted(ns)


def test_committed_svh_equals_generator_output(tmp_path):
    out = tmp_path / "capcode_table.svh"
    subprocess.run([sys.executable, str(GEN), "--out", str(out)], check=True)
    committed = (ROOT / "rtl" / "capcode_table.svh").read_text()
    assert committed == out.read_text()


def test_csv_lists_every_code():
    res = subprocess.run([sys.executable, str(GEN), "--csv"], check=True, capture_output=True, text=True)
    lines = res.stdout.strip().splitlines()
    assert lines[0] == "band,band_khz,trim,N,n"
    assert len(lines) == 1 + 256
    for line in lines[1:]:
        band, khz, t, n, word = line.split(",")
        assert gen.count(int(band, 2), int(t)) == int(n)
        assert gen.selects(int(n)) == int(word, 2)

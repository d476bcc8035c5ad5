"""Tests of the benches' own measurement code: benches/thd_post.py and benches/mauldenbench.py.

Known answers: a synthetic tone with set harmonics, tight enough to catch a factor of 2 (6 dB) or a
lost harmonic; the worst of unequal values in both orders; two's complement codes of both signs; and
missing or garbled input, which must fail.
"""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mauldenbench  # noqa: E402
import thd_post  # noqa: E402


def tone(harmonics, periods=2, per_period=500, f0=2e3, offset=1.0):
    """Samples of offset + sum a_k sin(2 pi k f0 t) on a uniform grid over whole periods (plus the
    closing point, as ngspice's linearize writes it)."""
    step = 1.0 / (f0 * per_period)
    times = [i * step for i in range(periods * per_period + 1)]
    values = [offset + sum(a * math.sin(2 * math.pi * k * f0 * t + 0.3 * k) for k, a in harmonics.items())
              for t in times]
    return times, values


def test_thd_of_a_known_tone():
    # fundamental 0.5 V, 2nd at -66 dBc, 3rd at -62 dBc: THD = 10 log10(10^-6.6 + 10^-6.2) = -60.54 dBc
    a2, a3 = 0.5 * 10 ** (-66 / 20), 0.5 * 10 ** (-62 / 20)
    expected = 10 * math.log10(10 ** -6.6 + 10 ** -6.2)
    assert thd_post.thd_dbc(*tone({1: 0.5, 2: a2, 3: a3})) == pytest.approx(expected, abs=0.01)


def test_thd_sees_a_high_harmonic_and_its_size():
    a7 = 0.5 * 10 ** (-70 / 20)
    assert thd_post.thd_dbc(*tone({1: 0.5, 7: a7})) == pytest.approx(-70.0, abs=0.01)
    # twice the harmonic reads 6 dB higher, not the same
    assert thd_post.thd_dbc(*tone({1: 0.5, 7: 2 * a7})) == pytest.approx(-63.98, abs=0.02)


def test_thd_of_a_pure_tone_is_very_low():
    assert thd_post.thd_dbc(*tone({1: 0.5})) < -150


def test_thd_record_needs_two_whole_periods():
    times, values = tone({1: 0.5}, periods=1)
    with pytest.raises(thd_post.RecordError):
        thd_post.thd_dbc(times, values)


def test_thd_record_not_uniform_fails():
    times, values = tone({1: 0.5})
    times[10] += 0.3 * (times[1] - times[0])
    with pytest.raises(thd_post.RecordError):
        thd_post.thd_dbc(times, values)


def test_thd_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(thd_post.RecordError):
        thd_post.read_record(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1.0\n1e-6 x.y\n")
    with pytest.raises(thd_post.RecordError):
        thd_post.read_record(bad)
    nan = tmp_path / "nan.txt"
    nan.write_text("0 1.0\n1e-6 nan\n")
    with pytest.raises(thd_post.RecordError):
        thd_post.read_record(nan)


def test_thd_main_prints_each_band_and_the_worst(tmp_path, monkeypatch, capsys):
    levels = [-70.0, -64.0, -75.0, -68.0]          # unequal, the worst in the middle
    for band, level in enumerate(levels):
        times, values = tone({1: 0.5, 3: 0.5 * 10 ** (level / 20)})
        (tmp_path / f"thd_b{band}.txt").write_text("".join(f"{t:.10e} {v:.12e}\n" for t, v in zip(times, values)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thd_post.main() == 0
    lines = capsys.readouterr().out.split("\n")
    assert [float(l.split("=")[1]) for l in lines if l.startswith("thd_dbc")] == pytest.approx(levels, abs=0.01)
    assert float([l for l in lines if l.startswith("thd_worst_dbc")][0].split("=")[1]) == pytest.approx(-64.0, abs=0.01)


def test_thd_main_fails_on_a_missing_band(tmp_path, monkeypatch):
    times, values = tone({1: 0.5})
    for band in range(3):                            # band 3 missing
        (tmp_path / f"thd_b{band}.txt").write_text("".join(f"{t:.10e} {v:.12e}\n" for t, v in zip(times, values)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thd_post.main() == 1


@pytest.mark.parametrize("t,bits", [(0, [0, 0, 0, 0, 0, 0]), (1, [0, 0, 0, 0, 0, 1]), (-1, [1, 1, 1, 1, 1, 1]),
                                    (-24, [1, 0, 1, 0, 0, 0]), (24, [0, 1, 1, 0, 0, 0]), (-4, [1, 1, 1, 1, 0, 0]),
                                    (31, [0, 1, 1, 1, 1, 1]), (-32, [1, 0, 0, 0, 0, 0])])
def test_trim_pins_are_twos_complement(t, bits):
    assert mauldenbench.trim_bits(t) == bits


@pytest.mark.parametrize("t", [32, -33, 1.5, "3"])
def test_trim_pins_outside_the_range_fail(t):
    with pytest.raises(mauldenbench.BenchError):
        mauldenbench.trim_bits(t)


def test_band_pins():
    assert [mauldenbench.pin_levels(b, 0)["pb1"] for b in range(4)] == [0, 0, 1, 1]
    assert [mauldenbench.pin_levels(b, 0)["pb0"] for b in range(4)] == [0, 1, 0, 1]
    with pytest.raises(mauldenbench.BenchError):
        mauldenbench.pin_levels(4, 0)


def test_values_reads_printed_figures_only():
    log = "fc_22 = 2.2013e+04\nNote: x = y\ng1k_22              =  -2.0e-03\nerr = nan\nbad = 1.0 volts\n"
    found = dict(mauldenbench.values(log))
    assert found["fc_22"] == pytest.approx(22013.0)
    assert found["g1k_22"] == pytest.approx(-2.0e-3)
    assert "x" not in found and "bad" not in found
    with pytest.raises(mauldenbench.BenchError):
        mauldenbench.need(found, "err")            # not finite
    with pytest.raises(mauldenbench.BenchError):
        mauldenbench.need(found, "fc_32")          # never printed

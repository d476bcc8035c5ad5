"""Tests of the benches' own measurement code: benches/thd_post.py, benches/mauldenbench.py and the
worst-of-bands pick of benches/fc.py.

Known answers: a synthetic tone with set harmonics, tight enough to catch a factor of 2 (6 dB) or a
lost harmonic; the worst of unequal values in both orders; two's complement codes of both signs; and
missing or garbled input, which must fail.
"""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import fc  # noqa: E402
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


# --- the fixture refuses a deck that defines a subcircuit twice (design review D2) ---

def test_definitions_follow_includes_and_read_elements(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "stage.spice").write_text(
        "* a stage\n.subckt stage in out vss\nXR1 in a vss rppd w=0.5u\n+ l=10u\nXOA a out opamp\n.ends stage\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells/stage.spice\nX1 i o 0 stage\n.end\n")
    found = mauldenbench.definitions(deck)
    (file, ports, elements), = found["stage"]
    assert ports == ["in", "out", "vss"]
    assert elements == [("xr1", ["in", "a", "vss"], "rppd"), ("xoa", ["a", "out"], "opamp")]


@pytest.mark.parametrize("first", ["netlist.spice", "schematic.spice"])
def test_a_subcircuit_defined_twice_is_refused(tmp_path, first):
    # the drawn block from the extracted netlist and again from its schematic, in both orders
    (tmp_path / "netlist.spice").write_text(".subckt biquad_q193 in out\nC1 in out 1p\n.ends\n")
    (tmp_path / "schematic.spice").write_text(".subckt biquad_q193 in out\nC1 in out 2p\n.ends\n")
    second = "schematic.spice" if first == "netlist.spice" else "netlist.spice"
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.include {first}\n.include {second}\n.end\n")
    with pytest.raises(mauldenbench.BenchError, match="biquad_q193"):
        mauldenbench.definitions(deck)


def test_a_missing_include_is_refused(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include absent.spice\n.end\n")
    with pytest.raises(mauldenbench.BenchError, match="absent"):
        mauldenbench.definitions(deck)


def test_the_fixture_defines_each_subcircuit_once():
    assert "maulden" in mauldenbench.definitions(mauldenbench.ROOT / "benches" / "fixture_ip.spice")


# --- noise shares (benches/noise.py, design review C2 and D6) ---
import struct  # noqa: E402

import noise  # noqa: E402

TOP = (".subckt maulden in out vdd vss\nXS1 in s1 s1 vdd vss biquad_q052\nXS2 s1 s2 s2 vdd vss biquad_q193\n"
       "XS3 s2 out out vdd vss biquad_q071\nXB vbp vdd vss bias\n.ends\n")
_STAGE = "in out oa vdd vss\nXR1 in a vss rppd\nXR2 a b vss rppd\nXC1 a out vdd vss capbank\nXOA b out oa vbp vdd vss opamp\n.ends\n"
SCHEMATIC = ".subckt biquad_q052 " + _STAGE + ".subckt biquad_q071 " + _STAGE
# the drawn stage as extraction gives it: renumbered devices, R2 split in two segments, op-amp inner
# nets named xoa_*, a dummy resistor segment tied to vss
DRAWN = (".subckt biquad_q193 in out oa vdd vss\nX7 a r2m vss rppd\nX3 in a vss rppd\nX9 r2m b vss rppd\nX11 vss vss vss rppd\n"
         "X5 xoa_x b xoa_tail vdd sg13_hv_pmos\nX6 oa vbp vdd vdd sg13_hv_pmos\nX8 a xc1_t0 xc1_c0 vss sg13_hv_nmos\n.ends\n")


def test_stage_blocks_by_nets_not_names():
    subs = mauldenbench.subckts(DRAWN)
    blocks = noise.stage_blocks(*subs["biquad_q193"][0])
    assert blocks == {"x7": "r2", "x3": "r1", "x9": "r2", "x11": "banks", "x5": "opamp", "x6": "opamp", "x8": "banks"}
    subs = mauldenbench.subckts(SCHEMATIC)
    assert noise.stage_blocks(*subs["biquad_q052"][0]) == {"xr1": "r1", "xr2": "r2", "xc1": "banks", "xoa": "opamp"}


def test_stage_blocks_offset_resistor():
    """The last stage's offset trim resistor (out to the op-amp's inverting input inn) is ro, not banks
    and not R1 or R2; the op-amp closed through it stays the op-amp's."""
    text = (".subckt biquad_q071 in out oa inn vdd vss\nXR1 in a vss rppd\nXR2 a b vss rppd\n"
            "XC1 a out vdd vss capbank\nXRo out inn vss rppd\nXOA b inn oa vbp pd vdd vss opamp\n.ends\n")
    blocks = noise.stage_blocks(*mauldenbench.subckts(text)["biquad_q071"][0])
    assert blocks == {"xr1": "r1", "xr2": "r2", "xc1": "banks", "xro": "ro", "xoa": "opamp"}


def test_shares_offset_dac_apart():
    subs = {n: d[0] for n, d in mauldenbench.subckts(TOP + SCHEMATIC + DRAWN).items()}
    freq = [10 * 10 ** (k / 10) for k in range(51)]
    names = ["frequency", "onoise_spectrum", "onoise_n.xdut.xd.xmr.nsg13_hv_nmos", "onoise_n.xdut.xb.xmn1.nsg13_hv_nmos"]
    columns = [freq, [1e-7] * 51, [3e-9] * 51, [4e-9] * 51]
    parts = noise.shares(names, columns, subs)
    band = math.sqrt(1e6 - 10)
    assert parts["ofsdac"] == pytest.approx(1e6 * 3e-9 * band, rel=1e-3)
    assert parts["bias"] == pytest.approx(1e6 * 4e-9 * band, rel=1e-3)
    assert set(parts) == {"ofsdac", "bias"}


def test_integral_of_a_known_density():
    freq = [10 * 10 ** (k / 10) for k in range(51)]                    # 10 Hz .. 1 MHz, 10 a decade
    flat = [1e-7] * len(freq)                                          # 100 nV/sqrt(Hz), white
    assert noise.integrate_square(freq, flat) == pytest.approx(1e-14 * (1e6 - 10), rel=1e-3)
    pink = [1e-7 * math.sqrt(1e3 / f) for f in freq]                   # 1/f: 1e-11 V^2 per neper
    assert noise.integrate_square(freq, pink) == pytest.approx(1e-11 * math.log(1e5), rel=1e-9)


def test_shares_sum_by_block(tmp_path):
    subs = {n: d[0] for n, d in mauldenbench.subckts(TOP + SCHEMATIC + DRAWN).items()}
    freq = [10 * 10 ** (k / 10) for k in range(51)]
    white = lambda nv: [nv * 1e-9] * len(freq)                         # noqa: E731
    names = ["frequency", "onoise_spectrum",
             "onoise_n.xdut.xs2.x7.nr1", "onoise_n.xdut.xs2.x7.nr1_body thermal noise",
             "onoise_n.xdut.xs2.x9.nr1", "onoise_n.xdut.xs1.xoa.xm1.nsg13_hv_pmos",
             "onoise_n.xdut.xs1.xoa.xm1.nsg13_hv_pmos_flicker", "onoise_n.xdut.xb.xmn1.nsg13_hv_nmos",
             "onoise_n.xdut.xl0.xmn1.nsg13_hv_nmos"]
    columns = [freq, white(500), white(30), white(30), white(40), white(20), white(20), white(10), white(5)]
    parts = noise.shares(names, columns, subs)
    band = math.sqrt(1e6 - 10)
    # R2 of the drawn Q = 1.932 stage (second in the cascade) is two segments, 30 and 40 nV/sqrt(Hz):
    # 50 together (not 70, not 40), named by its subcircuit, not by its place
    assert parts["q193_r2"] == pytest.approx(1e6 * 50e-9 * band, rel=1e-3)
    assert parts["q052_opamp"] == pytest.approx(1e6 * 20e-9 * band, rel=1e-3)   # its flicker part not counted twice
    assert parts["bias"] == pytest.approx(1e6 * 10e-9 * band, rel=1e-3)
    assert parts["rest"] == pytest.approx(1e6 * 5e-9 * band, rel=1e-3)
    assert set(parts) == {"q193_r2", "q052_opamp", "bias", "rest"}


def test_device_totals_whatever_the_sort_order():
    # rfloat1's parts sort after rfloat10 ('0' < '_'): each part still goes with its own device
    names = ["frequency", "onoise_spectrum", "onoise_r.x.rfloat1", "onoise_r.x.rfloat10",
             "onoise_r.x.rfloat10_thermal", "onoise_r.x.rfloat1_1overf", "onoise_r.x.rfloat1_thermal",
             "onoise_n.x.xr1.nr1", "onoise_n.x.xr1.nr1_body thermal noise"]
    assert noise.device_totals(names) == ["onoise_n.x.xr1.nr1", "onoise_r.x.rfloat1", "onoise_r.x.rfloat10"]
    assert noise.device_totals(list(reversed(names))) == noise.device_totals(names)


def test_a_device_outside_its_stage_netlist_fails():
    subs = {n: d[0] for n, d in mauldenbench.subckts(TOP + SCHEMATIC + DRAWN).items()}
    freq = [10.0, 100.0]
    with pytest.raises(mauldenbench.BenchError, match="x99"):
        noise.shares(["frequency", "onoise_n.xdut.xs3.x99.nr1"], [freq, [1e-9, 1e-9]], subs)


def _raw(path, names, columns, flags="real"):
    head = (f"Title: t\nPlotname: Noise Spectral Density Curves\nFlags: {flags}\nNo. Variables: {len(names)}\n"
            f"No. Points: {len(columns[0])}\nVariables:\n" +
            "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names)) + "Binary:\n")
    rows = [v for point in zip(*columns) for v in point]
    path.write_bytes(head.encode() + struct.pack(f"<{len(rows)}d", *rows))


def test_raw_reader_known_values_and_bad_files(tmp_path):
    good = tmp_path / "good.raw"
    _raw(good, ["frequency", "onoise_n.x.r1_body thermal noise"], [[10.0, 100.0, 1000.0], [3e-9, 2e-9, 1e-9]])
    names, columns = noise.read_raw(good)
    assert names == ["frequency", "onoise_n.x.r1_body thermal noise"]
    assert list(columns[1]) == [3e-9, 2e-9, 1e-9]
    with pytest.raises(mauldenbench.BenchError):
        noise.read_raw(tmp_path / "absent.raw")
    cut = tmp_path / "cut.raw"
    cut.write_bytes(good.read_bytes()[:-8])
    with pytest.raises(mauldenbench.BenchError):
        noise.read_raw(cut)
    text = tmp_path / "text.raw"
    text.write_text("Title: t\nValues:\n0 1\n")
    with pytest.raises(mauldenbench.BenchError):
        noise.read_raw(text)


def test_capbank_bench_units_are_the_drawn_stage_units():
    # benches/capbank.sp types the drawn Q = 1.932 stage's unit sides in: they must follow the generator
    root = Path(__file__).resolve().parent.parent
    sys.path.insert(0, str(root / "cells"))
    import gen_biquads  # noqa: E402
    v = gen_biquads.values("biquad_q193")
    deck = (root / "benches" / "capbank.sp").read_text()
    sides = {float(w) for w in __import__("re").findall(r"\bc?w=([0-9.]+)u", deck)}
    assert sides == {v["s1"], v["s2"]}


@pytest.mark.parametrize("errors", [
    [1.0, -2.5, 2.0, -0.3],      # a negative worst, a smaller positive after it
    [-0.3, 2.0, -2.5, 1.0],      # the same, in the other order
    [-1.0, 2.5, -2.0, 0.3],      # a positive worst, a smaller negative after it
    [0.3, -2.0, 2.5, -1.0],      # the same, in the other order
])
def test_fc_err_pct_is_the_worst_band_of_either_sign(monkeypatch, errors):
    # the four bands' -3 dB frequencies off by the given signed errors (%), in band order
    found = {f"fc_{int(f / 1e3)}": f * (1 + e / 100) for f, e in zip(mauldenbench.BANDS_HZ.values(), errors)}
    monkeypatch.setattr(fc, "run_trimmed", lambda name, body, band: (3, found))
    figures = dict(fc.measure())
    assert [figures[f"err_{int(f / 1e3)}k_pct"] for f in mauldenbench.BANDS_HZ.values()] == pytest.approx(errors)
    assert figures["err_pct"] == pytest.approx(2.5)

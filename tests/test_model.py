"""Tests of the model bench's own measurement code (benches/model.py) and of the model sweep's
(models/sweep.py): known answers tight enough to catch a factor of 2 or a swapped sign, unequal values
in both orders, and missing or garbled input, which must fail.  The Verilog-A model itself is compiled
by OpenVAF and run in ngspice once here, against its own equations at one point.
"""
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "models"))
import model  # noqa: E402
import sweep  # noqa: E402
from mauldenbench import BenchError  # noqa: E402


def test_rppd_temperature_fit_recovers_known_coefficients():
    r0, ta, tb = 250e3, 1.7e-4, 4e-7
    rs = [r0 * (1 + ta * (t - 27) + tb * (t - 27) ** 2) for t in model.TEMPS]
    got = model.fit_rt(rs)
    assert got[0] == pytest.approx(r0, rel=1e-12)
    assert got[1] == pytest.approx(ta, rel=1e-9)
    assert got[2] == pytest.approx(tb, rel=1e-6)
    # a negative first-order coefficient comes out negative (a swapped sign would not)
    rs = [r0 * (1 - ta * (t - 27)) for t in model.TEMPS]
    assert model.fit_rt(rs)[1] == pytest.approx(-ta, rel=1e-9)


def test_capacitance_line_known_slope_and_offset_in_either_order():
    values = {125: 125 * 40e-15 + 0.3e-12, 304: 304 * 40e-15 + 0.3e-12, 207: 207 * 40e-15 + 0.3e-12}
    slope, offset = model.line(values)
    assert slope == pytest.approx(40e-15, rel=1e-12)
    assert offset == pytest.approx(0.3e-12, rel=1e-9)
    reordered = dict(reversed(list(values.items())))
    assert model.line(reordered) == pytest.approx((slope, offset), rel=1e-12)


def test_capacitance_line_least_squares_between_points():
    # two points above the line and one below: the fit passes between them
    slope, offset = model.line({100: 1.0, 200: 3.0, 300: 3.0})
    assert slope == pytest.approx(0.01)
    assert offset == pytest.approx(1.0 / 3.0)


def test_capacitance_line_needs_two_counts():
    with pytest.raises(BenchError):
        model.line({125: 1e-12})


def test_gm6_fit_round_trip_and_its_sense():
    op = {"a0": 30000.0, "gbw": 7e6, "cc": 3.19e-12, "ro": 5e5}
    for gm6 in (1e-4, 3.3e-4, 1e-3):
        z = abs(model.zcl_model({**op, "gm6": gm6}, 1e6))
        assert model.fit_gm6(op, z, 1e6) == pytest.approx(gm6, rel=1e-6)
    # a larger gm6 gives a lower output impedance (about 1/gm6 near gbw)
    assert abs(model.zcl_model({**op, "gm6": 2e-4}, 1e6)) > abs(model.zcl_model({**op, "gm6": 4e-4}, 1e6))
    z = abs(model.zcl_model({**op, "gm6": 3.3e-4}, 7e6))
    assert 0.3 / 3.3e-4 < z < 3 / 3.3e-4


def test_gm6_fit_refuses_an_impossible_impedance():
    op = {"a0": 30000.0, "gbw": 7e6, "cc": 3.19e-12, "ro": 5e5}
    with pytest.raises(BenchError):
        model.fit_gm6(op, 1e12, 1e6)
    with pytest.raises(BenchError):
        model.fit_gm6(op, 0.0, 1e6)


def test_code_pins_give_the_counts_compared():
    pins = model.code_pins()
    assert set(pins) == set(model.CODES)
    import gen_capcode_table
    for n, (band, t) in pins.items():
        assert gen_capcode_table.count(band, t) == n


def test_capacitance_codes_are_the_bands_at_t0():
    assert model.CAP_CODES == (116, 148, 199, 297)


def test_compared_codes_are_the_tables_ends_and_middle():
    assert model.CODES == (86, 199, 391)


def test_stages_follow_the_top_in_signal_order(tmp_path):
    # Maulden architecture, "Block diagram" (revision 4): 0.518 -> 1.932 -> 0.707, read from the top
    assert model.STAGES == ("biquad_q052", "biquad_q193", "biquad_q071")
    core = "\n".join(model.filter_core([]))
    assert "XS2 s1 s2 s2 " in core and core.index("biquad_q193") < core.index("biquad_q071")
    # a top whose stages do not chain from in to out is refused
    text = (ROOT / "cells" / "maulden.spice").read_text().replace("XS2 s1 s2 s2", "XS2 s9 s2 s2")
    (tmp_path / "top.spice").write_text(text)
    with pytest.raises(BenchError):
        model.top_stages(tmp_path / "top.spice")


def test_model_card_holds_every_parameter(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    op = {"a0": 3e4, "gbw": 7e6, "cc": 3e-12, "gm6": 3e-4, "ro": 5e5}
    st = {key: 1.0 for key in ("r1", "r2", "ta", "tb", "cr1", "cr2", "cu1", "c10", "cu2", "cb", "ka", "ca0")}
    card = model.model_card("m", op, [st, st, st])
    text = (ROOT / "models" / "maulden.va").read_text()
    names = [word.split("=")[0] for word in card.split()[3:]]
    assert len(names) == 5 + 1 + 3 * 12
    for name in names:
        assert f"parameter real {name} " in text, name
    assert "vth=0.6" in card


def test_sweep_pin_bits_and_threshold():
    assert sweep.bits(3, -1) == [1, 1, 1, 1, 1, 1, 1, 1]
    assert sweep.bits(0, 1) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert sweep.bits(2, -32) == [1, 0, 1, 0, 0, 0, 0, 0]
    assert sweep.vth_of(".model m maulden_model a0=1 vth=0.54 gbw=2") == 0.54
    with pytest.raises(sweep.SweepError):
        sweep.vth_of(".model m maulden_model a0=1")


def test_sweep_corners_from_the_limits_file(tmp_path):
    found = sweep.corners()
    assert list(found) == ["tt", "ss_cold", "ff_hot"]
    assert found["tt"] == (27.0, 3.3, 1.2) and found["ss_cold"] == (-40.0, 3.0, 1.08)
    (tmp_path / "bad.toml").write_text('[[corner]]\nname = "tt"\ntemp = 27\nvdd = 3.3\n')   # no vddd
    with pytest.raises(sweep.SweepError):
        sweep.corners(tmp_path / "bad.toml")


def test_sweep_refuses_a_missing_parameter_file(tmp_path):
    (tmp_path / "tt").mkdir()
    assert sweep.main([str(tmp_path), "--csv", str(tmp_path / "x.csv"), "--png", str(tmp_path / "x.png")]) == 1
    assert not (tmp_path / "x.csv").exists()


def test_model_compiles_and_one_pole_pair_matches_its_equations(tmp_path):
    """OpenVAF compiles the model; with an ideal-ish op-amp and no parasitics, stage 1 alone (stages 2
    and 3 made very fast) gives the Sallen-Key f0 = 1 / (2 pi sqrt(R1 R2 C1 C2))."""
    osdi = tmp_path / "m.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "models" / "maulden.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and osdi.exists(), done.stderr
    n = 116   # 52 kHz band, t = 0
    r, c1, c2 = 100e3, 60e-15, 40e-15
    fast = "r1_{k}=1e3 r2_{k}=1e3 cu1_{k}=1e-18 cu2_{k}=1e-18"
    params = (f"a0=1e6 gbw=1e9 cc=1e-12 gm6=1e-2 ro=1e5 vth=0.6 r1_1={r} r2_1={r} cu1_1={c1} cu2_1={c2} "
              + fast.format(k=2) + " " + fast.format(k=3))
    deck = f"""* model check
Vin in 0 dc 1 ac 1
Vb1 b1 0 1.2
Vb0 b0 0 1.2
Vz z 0 0
Vdd vdd 0 3.3
N1 in out b1 b0 z z z z z z vdd 0 mm
.model mm maulden_model {params}
.control
pre_osdi {osdi}
ac dec 2000 1k 1meg
let p = 180 / pi * cph(v(n1#s1))
meas ac f0 when p=-90
print f0
.endc
.end
"""
    (tmp_path / "m.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "m.sp"], capture_output=True, text=True, cwd=tmp_path)
    line = [l for l in done.stdout.splitlines() if l.strip().startswith("f0")]
    assert line, done.stdout + done.stderr
    f0 = float(line[0].split("=")[1])
    expect = 1 / (2 * math.pi * math.sqrt(r * r * c1 * n * c2 * n))
    assert f0 == pytest.approx(expect, rel=2e-3)


@pytest.mark.parametrize("agree,worst", [
    ([0.4, -1.5, 1.2, -0.1], 1.5),   # a negative worst, a smaller positive after it
    ([-0.1, 1.2, -1.5, 0.4], 1.5),   # the same, in the other order
    ([-0.4, 1.5, -1.2, 0.1], 1.5),   # a positive worst, a smaller negative after it
    ([0.1, -1.2, 1.5, -0.4], 1.5),   # the same, in the other order
])
def test_fc_agreement_is_the_worst_band_of_either_sign(agree, worst):
    assert model.worst_of_bands(agree) == pytest.approx(worst)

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
import gen_capcode_table  # noqa: E402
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


UNITS = (1, 2, 4, 8, 16, 32, 64, 128, 137)


def synthetic_banks(k=2, cr1=10e-15, cr2=20e-15, leak=7e-15):
    """Known banks for stage k and the values the caps and couplings decks would print for them: C1
    groups of 40 fF a unit plus 30 fF of wiring each, Ca 2 fF a group plus 50 fF fixed, C2 of 15 fF a
    unit plus 25 fF each, fixed parts 300 fF (C1) and 200 fF (C2); couplings 3 fF x g with group 7 and
    5 fF x g with group 8; the next stage's R1 puts leak into the output's source in the a-runs."""
    known = {"c10": 300e-15, "ca0": 50e-15, "cb": 200e-15}
    for g, u in enumerate(UNITS):
        known[f"c1g{g}"] = 40e-15 * u + 30e-15
        known[f"cag{g}"] = 2e-15
        known[f"c2g{g}"] = 15e-15 * u + 25e-15
    for bank in (1, 2):
        for h, per in ((7, 3e-15), (8, 5e-15)):
            for g in range(h):
                known[f"c{bank}p{h}{g}"] = per * (g + 1) * bank
    found = {}
    for w in model.CAP_WORDS:
        c1 = model.bank(w, known, "c1")
        ca = model.bank(w, known, "ca") + 0.5 * (cr1 + cr2)
        found[f"c_1_{k}_w{w}"] = c1 + (leak if k < 3 else 0.0)
        found[f"c_a_{k}_w{w}"] = c1 + ca
        found[f"c_bo_{k}_w{w}"] = model.bank(w, known, "c2") + 0.5 * cr2
    found["c_1_1_alone"] = known["c10"]
    found["c_1_2_from3"] = leak
    for bank in (1, 2):
        for h in model.PAIR_GROUPS:
            for g in range(h):
                found[f"p{bank}_{h}{g}_{k}"] = known[f"c{bank}p{h}{g}"]
    return known, found, {"cr1": cr1, "cr2": cr2}


@pytest.mark.parametrize("k", [1, 2, 3])
def test_bank_parameters_recover_known_groups_and_couplings(k):
    known, found, st = synthetic_banks(k)
    got = model.bank_params(found, k, st)
    assert set(got) == set(known)
    for key, value in known.items():
        assert got[key] == pytest.approx(value, rel=1e-9, abs=1e-21), key
    # the model's banks at the four bands' counts come back, pairs with groups 7 and 8 included
    for n in model.CAP_CODES + (297, 391):
        word = gen_capcode_table.selects(n)
        for name in ("c1", "ca", "c2"):
            assert model.bank(word, got, name) == pytest.approx(model.bank(word, known, name), rel=1e-12)


def test_bank_counts_each_selected_pair_twice_and_only_pairs_with_the_largest_groups():
    params = {"c10": 1.0, "ca0": 0.5, "cb": 2.0}
    for g in range(9):
        params[f"c1g{g}"] = 10.0 * (g + 1)
        params[f"cag{g}"] = 0.25
        params[f"c2g{g}"] = 100.0 * (g + 1)
    for h in (7, 8):
        for g in range(h):
            params[f"c1p{h}{g}"] = 0.01 * h + 0.001 * g
            params[f"c2p{h}{g}"] = 0.1 * h + 0.01 * g
    word = (1 << 8) | (1 << 7) | (1 << 5) | (1 << 1)      # N = 137 + 128 + 32 + 2 = 299
    pairs1 = params["c1p87"] + params["c1p85"] + params["c1p81"] + params["c1p75"] + params["c1p71"]
    assert model.bank(word, params, "c1") == pytest.approx(1.0 + 10 * (9 + 8 + 6 + 2) - 2 * pairs1)
    pairs2 = params["c2p87"] + params["c2p85"] + params["c2p81"] + params["c2p75"] + params["c2p71"]
    assert model.bank(word, params, "c2") == pytest.approx(2.0 + 100 * (9 + 8 + 6 + 2) - 2 * pairs2)
    assert model.bank(word, params, "ca") == pytest.approx(0.5 + 4 * 0.25)
    # groups 1 and 5 alone: no pair with 7 or 8, nothing taken off
    assert model.bank(0b100010, params, "c1") == pytest.approx(1.0 + 10 * (2 + 6))


def test_bank_parameters_refuse_garbled_input():
    known, found, st = synthetic_banks(2)
    # a value not printed
    missing = dict(found)
    del missing["c_bo_2_w16"]
    with pytest.raises(BenchError):
        model.bank_params(missing, 2, st)
    # a group whose C2 does not grow (a driven node that is not the stage's)
    flat = dict(found)
    flat["c_bo_2_w8"] = flat["c_bo_2_w0"]
    with pytest.raises(BenchError):
        model.bank_params(flat, 2, st)
    # a coupling of the wrong sign
    neg = dict(found)
    neg["p1_85_2"] = -1e-15
    with pytest.raises(BenchError):
        model.bank_params(neg, 2, st)
    nan = dict(found)
    nan["c_a_2_w4"] = float("nan")
    with pytest.raises(BenchError):
        model.bank_params(nan, 2, st)


def test_bank_parameters_take_off_the_next_stages_share_at_word_0():
    # a factor-2 slip in the share (or none taken off) moves c10 by the share
    known, found, st = synthetic_banks(2, leak=40e-15)
    assert model.bank_params(found, 2, st)["c10"] == pytest.approx(300e-15, rel=1e-9)
    assert model.bank_params(found, 2, st)["c1g3"] == pytest.approx(known["c1g3"], rel=1e-9)
    known, found, st = synthetic_banks(1, leak=40e-15)
    assert model.bank_params(found, 1, st)["c10"] == pytest.approx(300e-15, rel=1e-9)


def test_capacitance_decks_drive_each_word_and_the_group_nets():
    assert model.CAP_WORDS == (0, 1, 2, 4, 8, 16, 32, 64, 128, 256)
    body = model.caps_body()
    # two runs a word, and the third at word 0
    assert body.count("ac lin 1 10k 10k") == 2 * len(model.CAP_WORDS) + 1
    assert "Va2 xs2.a 0 dc 1.0 ac 0" in body and "Vb3 xs3.b 0 dc 1.0 ac 0" in body
    couplings = model.couplings_body()
    assert couplings.count("ac lin 1 10k 10k") == len(model.PAIR_GROUPS)
    # C1's groups held at the output's level (they park on it), C2's at vss
    assert "Vt1g7s2 xs2.xc1_t7 0 dc 1.0 ac 0" in couplings and "Vt2g0s3 xs3.xc2_t0 0 dc 0 ac 0" in couplings
    assert "let p2_86_1 = imag(i(vt2g6s1)) / w" in couplings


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


def va_parameters():
    """The names the model declares as parameters (lists of 'name = value' after 'parameter real')."""
    import re
    text = (ROOT / "models" / "maulden.va").read_text()
    names = []
    for decl in re.findall(r"parameter\s+real\s+(.*?);", text, re.S):
        names += [re.match(r"\s*(\w+)\s*=", item).group(1) for item in decl.split(",")]
    return names


def test_model_card_holds_every_parameter(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    op = {"a0": 3e4, "gbw": 7e6, "cc": 3e-12, "gm6": 3e-4, "ro": 5e5}
    st = {key: 1.0 for key in model.STAGE_KEYS}
    card = model.model_card("m", op, [st, st, st], {"ofs_step": 0.7e-3, "rpd": 3e3})
    names = [word.split("=")[0] for word in card.split()[3:] if word != "+"]
    # 6 resistor keys, C1: 1 + 9 + 15, Ca: 1 + 9, C2: 1 + 9 + 15
    assert len(names) == 5 + 1 + 2 + 3 * 66 == len(set(names))
    declared = va_parameters()
    assert sorted(names) == sorted(declared)
    assert "vth=0.6" in card and "ofs_step=0.0007" in card and "rpd=3000" in card
    assert all(line.startswith(("+ ", ".model ")) for line in card.splitlines())


def test_model_deck_instance_follows_the_models_pins(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "3.3"), ("SIGNOFF_VDDD", "1.2")):
        monkeypatch.setenv(name, value)
    text = model.model_deck(tmp_path / "m.osdi", tmp_path / "p.spice", "op", band=2, t=-3, pd=1, ofs=-27)
    inst = [line.split() for line in text.splitlines() if line.startswith("NIP ")]
    assert len(inst) == 1
    va = (ROOT / "models" / "maulden.va").read_text()
    ports = va[va.index("module maulden_model(") + len("module maulden_model("):].split(")")[0]
    assert inst[0][1:-1] == [p.strip() for p in ports.replace("vss", "0").split(",")]
    levels = {line.split()[0]: float(line.split()[4]) for line in text.splitlines()
              if line.startswith(("vpd ", "vofs", "vtrim", "vband"))}
    # band 2 = 10, t = -3 = 111101, pd high, ofs = -27 = 100101
    assert [levels[f"vband{k}"] for k in (1, 0)] == [1.2, 0]
    assert [levels[f"vtrim{k}"] for k in range(5, -1, -1)] == [1.2, 1.2, 1.2, 1.2, 0, 1.2]
    assert levels["vpd"] == 1.2
    assert [levels[f"vofs{k}"] for k in range(5, -1, -1)] == [1.2, 0, 0, 1.2, 0, 1.2]
    # the control lines that move the modes name the same sources
    lines = model.alter_modes(0, 5).splitlines()
    assert lines == ["alter vpd dc = 0", "alter vofs5 dc = 0", "alter vofs4 dc = 0", "alter vofs3 dc = 0",
                     "alter vofs2 dc = 1.2", "alter vofs1 dc = 0", "alter vofs0 dc = 1.2"]
    with pytest.raises(BenchError):
        model.alter_modes(0, 32)


def test_offset_block_deck_is_the_dacs_and_the_last_stage(tmp_path):
    stage, includes = model.offset_stage()
    # the stage is drawn: a listed cell whose extracted netlist comes with the models, so nothing is included
    assert stage == "biquad_q071" == model.STAGES[-1] and includes == ()
    body = model.ofs_body(stage)
    assert "XD inn d5 d4 d3 d2 d1 d0 vbp pd vdd 0 ofsdac" in body
    assert " inn c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pd vdd 0 biquad_q071" in body
    # the deck starts at -32 (100000) and moves to +31 (011111) before its second operating point
    assert [l for l in body.splitlines() if l.startswith("Vd") and l[2].isdigit()] == [
        "Vd5 d5 0 dc {vdd}", "Vd4 d4 0 dc 0", "Vd3 d3 0 dc 0", "Vd2 d2 0 dc 0", "Vd1 d1 0 dc 0", "Vd0 d0 0 dc 0"]
    second = body.split("print out_m32_mv")[1]
    assert "alter vd5 dc = 0" in second and "alter vd0 dc = $&vhigh" in second and "out_p31_mv" in second
    # the output pull's device as the op-amp's netlist gives it
    assert model.pull_device() == "sg13_hv_nmos w=0.5u l=0.45u ng=1"
    assert "XPO po pg 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1" in body
    (tmp_path / "no_pull.spice").write_text("* no pull\n.subckt opamp out pd vss\nXMPx x pd vss vss n w=1u\n.ends\n")
    with pytest.raises(BenchError):
        model.pull_device(tmp_path / "no_pull.spice")
    (tmp_path / "moved.spice").write_text("* moved\n.subckt opamp out pd vss\nXMPo x pd vss vss n w=1u\n.ends\n")
    with pytest.raises(BenchError):
        model.pull_device(tmp_path / "moved.spice")


def test_offset_code_bits_and_names():
    assert model.ofs_bits(-32) == [1, 0, 0, 0, 0, 0]
    assert model.ofs_bits(31) == [0, 1, 1, 1, 1, 1]
    assert model.ofs_bits(-1) == [1, 1, 1, 1, 1, 1]
    assert model.ofs_bits(6) == [0, 0, 0, 1, 1, 0]
    assert (model.ofs_tag(-32), model.ofs_tag(31)) == ("m32", "p31")
    assert model.OFS_ENDS == (-32, 31)


def test_sweep_deck_follows_the_models_pins():
    text = sweep.deck("m.osdi", "p.spice", 3.3, "op")
    inst = [line.split() for line in text.splitlines() if line.startswith("NIP ")]
    va = (ROOT / "models" / "maulden.va").read_text()
    ports = va[va.index("module maulden_model(") + len("module maulden_model("):].split(")")[0]
    assert inst[0][1:-1] == [p.strip() for p in ports.replace("vss", "0").split(",")]
    # the modes held off: pd low (the filter on) and ofs = 0
    for pin in ("pd", "ofs5", "ofs4", "ofs3", "ofs2", "ofs1", "ofs0"):
        assert f"v{pin} {pin} 0 dc 0" in text.splitlines()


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


@pytest.mark.parametrize("band,t", [(3, 0), (0, 0)])
def test_model_compiles_and_one_pole_pair_matches_its_equations(tmp_path, band, t):
    """OpenVAF compiles the model; with an ideal-ish op-amp and no parasitics, stage 1 alone (stages 2
    and 3 made very fast) gives the Sallen-Key f0 = 1 / (2 pi sqrt(R1 R2 C1 C2)), C1 and C2 the banks
    at the code's selects as the bench's bank() gives them: 52 kHz, t = 0 (N = 116, groups 2, 4, 5, 6:
    no pair with group 7 or 8) and 22 kHz, t = 0 (N = 297, groups 5, 7, 8: three pairs taken off)."""
    osdi = compile_model(tmp_path)
    r = 100e3
    params = {"c10": 0.1e-12, "cb": 0.05e-12, "ca0": 0.0}
    for g, u in enumerate(UNITS):
        params[f"c1g{g}"] = 60e-15 * u + 20e-15
        params[f"c2g{g}"] = 40e-15 * u + 10e-15
        params[f"cag{g}"] = 0.0
    for h in (7, 8):
        for g in range(h):
            params[f"c1p{h}{g}"] = 1e-14 * (g + 1) * (h - 5)
            params[f"c2p{h}{g}"] = 1e-14 * (g + 1) * (h - 6)
    n = gen_capcode_table.count(band, t)
    word = gen_capcode_table.selects(n)
    c1, c2 = model.bank(word, params, "c1"), model.bank(word, params, "c2")
    fast = " ".join(f"r1_{k}=1e3 r2_{k}=1e3 " + " ".join(f"c1g{g}_{k}=1e-18 c2g{g}_{k}=1e-18" for g in range(9))
                    for k in (2, 3))
    stage1 = " ".join(f"{key}_1={value:.9g}" for key, value in params.items())
    levels = model.pin_levels(band, t)
    pins = " ".join(f"b{j}" for j in range(8))
    sources = "\n".join(f"Vb{j} b{j} 0 {1.2 * bit:g}" for j, bit in enumerate(levels.values()))
    deck = f"""* model check
Vin in 0 dc 1 ac 1
{sources}
Vz z 0 0
Vdd vdd 0 3.3
N1 in out {pins} z z z z z z z vdd 0 mm
.model mm maulden_model a0=1e6 gbw=1e9 cc=1e-12 gm6=1e-2 ro=1e5 vth=0.6 r1_1={r} r2_1={r} {stage1} {fast}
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
    expect = 1 / (2 * math.pi * math.sqrt(r * r * c1 * c2))
    assert f0 == pytest.approx(expect, rel=2e-3)
    if band == 0:
        # the pairs count: without them the banks would be larger by more than 3%
        plain = {key: (0.0 if "p" in key[2:] else value) for key, value in params.items()}
        assert model.bank(word, plain, "c1") > 1.03 * c1 and model.bank(word, plain, "c2") > 1.03 * c2


def compile_model(tmp_path):
    osdi = tmp_path / "m.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "models" / "maulden.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and osdi.exists(), done.stderr
    return osdi


def test_model_offset_and_power_down_at_their_equations(tmp_path):
    """At DC, input 1 V, the output sits at k^3 + k ofs ofs_step, k = a0 / (1 + a0) (each of the three
    followers keeps k of its input; the last closes at b3 + ofs ofs_step): codes of both signs and every bit; with pd high every stage's output is held at vss whatever ofs,
    through rpd (1 uA pushed into out then raises it by 1 uA x rpd)."""
    osdi = compile_model(tmp_path)
    step, a0 = 0.7e-3, 1e4
    k = a0 / (1 + a0)
    codes = (-32, -27, -1, 0, 1, 6, 21, 31)
    lines = ["* model modes check", "Vin in 0 dc 1", "Vdd vdd 0 3.3", "Vz z 0 0", "Vb1 b1 0 0", "Vb0 b0 0 0",
             "Vpd pd 0 0", "Ih 0 out dc 0"] + [f"Vo{k} o{k} 0 0" for k in range(5, -1, -1)]
    lines += ["N1 in out b1 b0 z z z z z z pd o5 o4 o3 o2 o1 o0 vdd 0 mm",
              f".model mm maulden_model a0={a0:g} vth=0.6 ofs_step={step} rpd=3e3", ".control", f"pre_osdi {osdi}"]
    for j, code in enumerate(codes):
        bits = [(code & 0x3F) >> k & 1 for k in range(5, -1, -1)]
        lines += [f"alter vo{5 - k} dc = {1.2 * b:g}" for k, b in enumerate(bits)]
        lines += ["op", f"let d{j} = v(out) - v(in)", f"print d{j}"]
    lines += ["alter vpd dc = 1.2", "alter vo0 dc = 1.2", "op", "let held = v(out)", "let s1 = v(n1#s1)",
              "let s2 = v(n1#s2)", "print held s1 s2", "alter ih dc = 1u", "op", "let pushed = v(out)", "print pushed",
              ".endc", ".end", ""]
    (tmp_path / "m.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "m.sp"], capture_output=True, text=True, cwd=tmp_path)
    found = {name: value for name, value in model_values(done.stdout)}
    for j, code in enumerate(codes):
        assert f"d{j}" in found, done.stdout + done.stderr
        assert found[f"d{j}"] == pytest.approx(k ** 3 - 1 + k * code * step, rel=0, abs=1e-7), code
    assert {"held", "s1", "s2", "pushed"} <= set(found), done.stdout + done.stderr
    assert abs(found["held"]) < 1e-6 and abs(found["s1"]) < 1e-6 and abs(found["s2"]) < 1e-6
    assert found["pushed"] == pytest.approx(1e-6 * 3e3, rel=1e-3)


def model_values(text):
    import mauldenbench
    return mauldenbench.values(text)


@pytest.mark.parametrize("agree,worst", [
    ([0.4, -1.5, 1.2, -0.1], 1.5),   # a negative worst, a smaller positive after it
    ([-0.1, 1.2, -1.5, 0.4], 1.5),   # the same, in the other order
    ([-0.4, 1.5, -1.2, 0.1], 1.5),   # a positive worst, a smaller negative after it
    ([0.1, -1.2, 1.5, -0.4], 1.5),   # the same, in the other order
])
def test_fc_agreement_is_the_worst_band_of_either_sign(agree, worst):
    assert model.worst_of_bands(agree) == pytest.approx(worst)

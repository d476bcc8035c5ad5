"""model bench: the Verilog-A model of Maulden (models/maulden.va) against the transistors (row model_fc).

At the corner (SIGNOFF_HEADER, SIGNOFF_NETLIST: the netlist the whole IP uses, the drawn Q = 1.932 stage
extracted), in this bench's own folder, with the stages in the top's order (cells/maulden.spice, read
here: stage k of the model is stage k of the top, xs1 = Q 0.518, xs2 = Q 1.932, xs3 = Q 0.707):
  1. block simulations:
     - the op-amp open loop (DC gain a0, gain-bandwidth gbw = |A(100 kHz)| * 100 kHz, open-loop output
       resistance ro) and as a follower (closed-loop output impedance at 1 MHz);
     - one rppd resistor of each stage's geometry at -40, 27 and 125 C (R0, ta, tb: three points, three
       unknowns) and its body capacitance (both ends driven alike);
     - each stage's banks in the filter core, on the netlist the whole IP uses (the drawn stages
       extracted), with a, b and the stage's output driven apart (sources on xs<k>.a and xs<k>.b):
       C1 (a to the output), a's own Ca (design review D1) and C2 (b to ground) with every group
       parked and with each group alone selected, so each group's value in each bank; and the
       couplings between the largest groups' straps and every other group's (sources on the
       stages' group nets xc1_t<g> and xc2_t<g>), which count while one group of a pair is
       selected and not while both are (design notes, "Bank capacitance not a line in N");
     - each stage's f0 and Q in the filter core at N = 96, 207 and 392 (as the stageq bench measures them);
     - the offset trim's step (Maulden architecture, "Modes"): the bias block, the offset DAC and the last
       stage with its Ro and op-amp (as benches/ofsdac.sp), operating points at ofs = -32 and +31,
       ofs_step = the difference / 63 (printed as ofs_step_mv); and rpd, the on-resistance of the
       op-amp's output pull (cells/opamp.spice, XMPo: its device read from there, gate at VDD, drain
       at 10 mV), which holds the output low in power-down.
  2. the op-amp's gm6 from its closed-loop output impedance (design review D8); gm1 from gbw and the
     Miller capacitor, whose size is read from cells/opamp.spice (its XCc line, by the kit's cap_cmim:
     cells/cap_cmim.py; design review E3); nothing else is fitted: every other parameter is a measured
     value.
  3. the model: the parameters written to model_params.spice in this folder, models/maulden.va compiled
     by OpenVAF, its stage f0 and Q printed beside the transistors' (all three codes); the bench fails if
     they differ by more than Q_TOL or F0_TOL at any code, since model_fc would not then count.
  4. the model's modes at the row's temperature, input 1.0 V: operating points at ofs = -32 and +31,
     its step printed beside the transistors' (model_ofs_step_mv), and with pd high, its output
     (model_pd_out_mv, held low: near 0); the bench fails if its step differs from ofs_step by more
     than OFS_TOL or its held output is more than PD_OUT_MV from vss (the model would not carry its pins).
  5. the trim procedure (python/maulden_trim) on the model's own two tones at the tester's 27 C and
     3.3 V (the pins at its 1.2 V; design review E2), then each band at the row's temperature and the
     corner's supplies on the model and on the transistors (the whole IP) at the same codes.
Prints fc_agree_pct, the worst |fc_model / fc_transistors - 1| over the four bands, and each band's
signed figure.  Figures from the model say so in their names (model_*); the rest are transistor figures.
"""
import math
import subprocess
import sys
from pathlib import Path

from mauldenbench import (BANDS_HZ, ROOT, TESTER_TEMP, TESTER_VDD, TESTER_VDDD, BenchError, alter_pins, deck, env,
                          joined_lines, main, mode_levels, need, pin_levels, run, subckts, trim_code)

sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT / "rtl"))
import cap_cmim  # noqa: E402  the kit's cap_cmim: a device's size from its line, its capacitance
import gen_biquads  # noqa: E402  the stages' design values (the one source of sizes)
import gen_capcode_table  # noqa: E402  the code's group selects


def top_stages(path=ROOT / "cells" / "maulden.spice"):
    """The biquads of the top in the signal's order, from in to out (its X lines of a biquad_* cell,
    each fed by the one before): stage k of the model is the k-th of these."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    found = subckts(text).get("maulden")
    if not found or len(found) != 1:
        raise BenchError(f"{path}: no single .subckt maulden")
    chain = {nets[0]: (nets[1], kind) for _, nets, kind in found[0][1] if kind.startswith("biquad_")}
    order, node = [], "in"
    while node in chain and len(order) <= len(chain):
        node, kind = chain[node]
        order.append(kind)
    if node != "out" or len(order) != 3 or len(chain) != 3:
        raise BenchError(f"{path}: the biquads do not form one chain of three from in to out ({order})")
    return tuple(order)


STAGES = top_stages()           # ("biquad_q052", "biquad_q193", "biquad_q071"): Maulden architecture, "Block diagram"
SCHEMATIC_STAGES = tuple(f"cells/{name}.spice" for name in STAGES if name not in gen_biquads.DRAWN_STAGES)
# stages compared at the table's ends and middle (52 kHz t = -24, 32 kHz t = 0, 22 kHz t = +24), from the table
CODES = tuple(gen_capcode_table.count(band, t) for band, t in
              ((3, -gen_capcode_table.T_SAT), (1, 0), (0, gen_capcode_table.T_SAT)))
# the banks are measured group by group (design notes, "Bank capacitance not a line in N"): every
# group parked (word 0), then each group alone selected (its select line the only one high); each
# group's value is what it adds to the word-0 figure.  CAP_CODES are the four bands' counts at t = 0,
# where the banks the model builds from its groups are printed
CAP_WORDS = (0,) + tuple(1 << g for g in range(len(gen_capcode_table.GROUPS)))
CAP_CODES = tuple(gen_capcode_table.count(band, 0) for band in (3, 2, 1, 0))
# the groups whose straps run beside every other group's in the drawn array: a pair's coupling counts
# while one of the two is selected and the other parked (each lone group's value holds it) and not while
# both are selected, so the model takes it off twice for each selected pair (models/maulden.va).  The
# couplings among groups 0..6 are about 3 fF at most in the drawn banks (design notes) and are left out
PAIR_GROUPS = (7, 8)
GROUPS = range(len(gen_capcode_table.GROUPS))   # the groups g0..g8 of every bank
TEMPS = (-40.0, 27.0, 125.0)    # rppd: the specification's range and the trim's temperature
Q_TOL = 2.0                     # % the model stage Q may differ from the transistors' at any code (the row's own 2%)
F0_TOL = 2.0                    # % for f0 (with the banks built group by group the model's stage f0 still reads
                                # 0.9-1.0% above the transistors' at N = 86, less in proportion to f0 at the
                                # larger counts: not the banks, whose sums agree with the transistors' to 0.2%)
OFS_TOL = 1.0                   # % the model's offset step may differ from the ofs_step it is given (its last
                                # follower keeps a0 / (1 + a0) of it, under 0.01% off: a larger gap is a pin
                                # the model does not carry)
PD_OUT_MV = 1.0                 # mV from vss the model's output may sit in power-down (held through rpd)
OFS_ENDS = (-32, 31)            # the offset codes measured (two's complement ends; step = difference / 63)
VA = ROOT / "models" / "maulden.va"


# ---------------------------------------------------------------------------------------------------
# block simulations (transistors, at the corner)

def block_deck(title, body, includes=()):
    lines = [f"* Maulden model bench: {title} at {env('SIGNOFF_CORNER')}",
             f".include {env('SIGNOFF_HEADER')}",
             f".include {env('SIGNOFF_NETLIST')}"]
    lines += [f".include {ROOT / name}" for name in includes]
    return "\n".join(lines + [body, ".end", ""])


OPAMP = """Vdd vdd 0 dc {vdd}
Ib 0 ibias dc 10u
Vpd pd 0 dc 0
XB ibias vbp pd vdd 0 bias
* open loop: DC feedback through 1 MH, inn held at AC ground by 1 F (loop corner near 0.2 mHz)
Vp inp 0 dc 1.0 ac 1
XO inp inn out vbp pd vdd 0 opamp
Lf out inn 1meg
Cf inn 0 1
Iz 0 out dc 0 ac 0
* 2 pF: about the bank's bottom plates and the next stage on a stage's output
Cl out 0 2p
* follower, 1 A of AC into its output: the closed-loop output impedance
Vp2 inp2 0 dc 1.0 ac 0
XF inp2 outf outf vbp pd vdd 0 opamp
Izf 0 outf dc 0 ac 1
Clf outf 0 2p
.control
ac dec 50 1 100meg
let adb = db(v(out))
let am = mag(v(out))
let zm = mag(v(outf))
meas ac a0_db find adb at=1
meas ac a_100k find am at=100k
meas ac ugf_hz when adb=0
meas ac zcl_1meg find zm at=1meg
meas ac zcl_52k find zm at=52k
print a0_db a_100k ugf_hz zcl_1meg zcl_52k
alter vp ac = 0
alter iz ac = 1
ac lin 3 0.5 1.5
let zo = mag(v(out))
meas ac ro_ol find zo at=1
print ro_ol
.endc"""


def offset_stage():
    """The stage that carries the offset trim's resistor (cells/gen_biquads.py OFFSET), and the cell
    file to include for it if it is not drawn (a drawn stage is in the netlist already)."""
    if len(gen_biquads.OFFSET) != 1:
        raise BenchError(f"expected one stage with the offset trim's resistor, found {sorted(gen_biquads.OFFSET)}")
    (name,) = gen_biquads.OFFSET
    if name != STAGES[-1]:
        raise BenchError(f"the offset trim's stage {name} is not the top's last stage {STAGES[-1]}")
    return name, (() if name in gen_biquads.DRAWN_STAGES else (f"cells/{name}.spice",))


def pull_device(path=ROOT / "cells" / "opamp.spice"):
    """The op-amp's output pull XMPo (out to vss, gate pd) as its model and sizes, read from the cell,
    e.g. "sg13_hv_nmos w=0.5u l=0.45u ng=1"."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    found = [line.split() for line in joined_lines(text) if line.split()[0].lower() == "xmpo"]
    if len(found) != 1 or [w.lower() for w in found[0][1:5]] != ["out", "pd", "vss", "vss"] or len(found[0]) < 6:
        raise BenchError(f"{path}: no single output pull 'XMPo out pd vss vss <model> <sizes>'")
    return " ".join(found[0][5:])


def ofs_bits(ofs):
    """ofs5..ofs0 (0 or 1) of the offset code ofs (-32..31, two's complement)."""
    return list(mode_levels(0, ofs).values())[1:]


def ofs_tag(ofs):
    """A figure's name for the offset code ofs: m32 for -32, p31 for +31."""
    return f"{'m' if ofs < 0 else 'p'}{abs(ofs)}"


def ofs_body(stage):
    """The offset trim's step on the transistors, as benches/ofsdac.sp: the bias block, the offset DAC
    and the last stage (stage) with its Ro and op-amp, fed at 1.0 V, the code lines at N = 128 (c7), the
    DAC's lines at VDD levels; v(out) - v(in) at each code of OFS_ENDS.  Beside it, XMPo's device with its
    gate at VDD and its drain at 10 mV: rpd."""
    lines = ["Vdd vdd 0 dc {vdd}", "Ib 0 ibias dc 10u", "Vpd pd 0 dc 0", "XB ibias vbp pd vdd 0 bias",
             "Vin in 0 dc 1.0"]
    lines += [f"Vc{bit} c{bit} 0 dc {'{vdd}' if bit == 7 else 0}" for bit in range(8, -1, -1)]
    lines += [f"Vd{5 - k} d{5 - k} 0 dc {'{vdd}' if b else 0}" for k, b in enumerate(ofs_bits(OFS_ENDS[0]))]
    lines += [f"XS3 in out out inn c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pd vdd 0 {stage}",
              "XD inn d5 d4 d3 d2 d1 d0 vbp pd vdd 0 ofsdac", "Cload out 0 1p",
              "Vpg pg 0 dc {vdd}", "Vpo po 0 dc 0.01", f"XPO po pg 0 0 {pull_device()}",
              ".control", "let vhigh = @vdd[dc]"]
    for j, ofs in enumerate(OFS_ENDS):
        if j:
            lines += [f"alter vd{5 - k} dc = {'$&vhigh' if b else 0}" for k, b in enumerate(ofs_bits(ofs))]
        tag = ofs_tag(ofs)
        lines += ["op", f"let out_{tag}_mv = 1e3 * (v(out) - v(in))", f"print out_{tag}_mv"]
    lines += ["let rpd_ohm = 0.01 / (-i(vpo))", "print rpd_ohm"]
    return "\n".join(lines + [".endc"])


def rppd_body(lengths):
    """Each geometry k: p_k at 1.01 V, n_k at 1.0 V (body on vss, as in the stages); R from the DC
    current at each temperature; the body capacitance from an AC run with both ends driven alike."""
    lines = []
    for k, length in enumerate(lengths):
        lines += [f"Vp{k} p{k} 0 dc 1.01 ac 1", f"Vn{k} n{k} 0 dc 1.0 ac 1",
                  f"XR{k} p{k} n{k} 0 rppd w=0.5u l={length:.4f}u"]
    lines += [".control", "ac lin 1 10k 10k"]
    for k in range(len(lengths)):
        lines += [f"let cbody_{k} = mag(i(vp{k}) + i(vn{k})) / (2 * pi * 10k)", f"print cbody_{k}"]
    for j, temp in enumerate(TEMPS):
        lines += [f"set temp = {temp:g}", "op"]
        for k in range(len(lengths)):
            lines += [f"let r_{k}_{j} = 0.01 / (-i(vp{k}))", f"print r_{k}_{j}"]
    return "\n".join(lines + [".endc"])


def code_lines(n):
    """alter lines that set the nine select sources to the group selects of count n (at VDD levels,
    the control variable vhigh)."""
    return word_lines(gen_capcode_table.selects(n))


STAGE_NODES = ("in", "s1", "s2", "out")   # stage k runs from STAGE_NODES[k - 1] to STAGE_NODES[k]


def filter_core(source):
    """The filter core: bias, the nine select sources (at 0 until code_lines moves them), the three
    stages in the top's order (STAGES; the last into 1 pF), fed by the source lines given."""
    lines = ["Vdd vdd 0 dc {vdd}", "Ib 0 ibias dc 10u", "Vpd pd 0 dc 0", "XB ibias vbp pd vdd 0 bias"] + source
    lines += [f"Vc{bit} c{bit} 0 dc 0" for bit in range(8, -1, -1)]
    for k, name in enumerate(STAGES, 1):
        # the stage with the offset trim's resistor takes the offset DAC on its port inn, at ofs = 0
        inn = f" inn{k}" if name in gen_biquads.OFFSET else ""
        lines.append(f"XS{k} {STAGE_NODES[k - 1]} {STAGE_NODES[k]} {STAGE_NODES[k]}{inn} c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pd vdd 0 {name}")
        if inn:
            lines.append(f"XD{k}{inn} 0 0 0 0 0 0 vbp pd vdd 0 ofsdac")
    return lines + ["Cload out 0 1p"]


def cap_nodes(k):
    """The sources that hold stage k's a, b and output in the capacitance decks."""
    return [f"Va{k} xs{k}.a 0 dc 1.0 ac 0", f"Vb{k} xs{k}.b 0 dc 1.0 ac 0", f"Vo{k} {STAGE_NODES[k]} 0 dc 1.0 ac 0"]


def word_lines(word):
    """alter lines that set the nine select sources to the select word (bit g high selects group g)."""
    return [f"alter vc{bit} dc = {'$&vhigh' if (word >> bit) & 1 else 0}" for bit in range(8, -1, -1)]


def ac_run(drive, prints):
    """One AC analysis at 10 kHz with the sources in drive at 1 V of AC (back to 0 after), then the
    lines of prints."""
    return ([f"alter {src} ac = 1" for src in drive] + ["ac lin 1 10k 10k"] + prints
            + [f"alter {src} ac = 0" for src in drive])


def caps_body():
    """The filter core with every stage's input, a, b and output held by sources at the operating point
    (1.0 V), at each select word of CAP_WORDS.  Two AC runs at 10 kHz a word, every stage at once: a
    driven alone (c_a, everything on a; c_1, what reaches the stage output from a: C1), and b with the
    output driven alike (c_bo: everything on b to ground, the op-amp's input pair bootstrapped as in
    the stage).  The stages meet only through the held nodes, except that a stage's output is the next
    stage's input, whose R1 carries a little of that stage's driven a into the output's source: a third
    run at word 0 drives a of stages 1 and 3 alone (c_1 of stage 1 clean, and what stage 3's a puts into
    stage 2's output), so the bench can take it off word 0's figure (it is the same at every word).
    Printed as the imaginary part of a source's current over omega."""
    lines = filter_core(["Vin in 0 dc 1.0 ac 0"])
    for k in range(1, 4):
        lines += cap_nodes(k)
    lines += [".control", "let vhigh = @vdd[dc]", "let w = 2 * pi * 10k"]
    for word in CAP_WORDS:
        lines += word_lines(word)
        prints = []
        for k in range(1, 4):
            prints += [f"let c_a_{k}_w{word} = -imag(i(va{k})) / w", f"let c_1_{k}_w{word} = imag(i(vo{k})) / w",
                       f"print c_a_{k}_w{word} c_1_{k}_w{word}"]
        lines += ac_run([f"va{k}" for k in range(1, 4)], prints)
        prints = [f"let c_bo_{k}_w{word} = -imag(i(vb{k})) / w" for k in range(1, 4)]
        prints.append("print " + " ".join(f"c_bo_{k}_w{word}" for k in range(1, 4)))
        lines += ac_run([f"v{x}{k}" for k in range(1, 4) for x in "bo"], prints)
        if word == 0:
            lines += ac_run(["va1", "va3"], ["let c_1_1_alone = imag(i(vo1)) / w", "let c_1_2_from3 = imag(i(vo2)) / w",
                                             "print c_1_1_alone c_1_2_from3"])
    return "\n".join(lines + [".endc"])


def couplings_body():
    """The couplings between the group straps of each bank (the extracted stages' nets xc1_t<g> and
    xc2_t<g>, the group's switched plates), every group parked (word 0), each held by a source at its
    parked level (C1's groups park on the stage output, 1.0 V; C2's on vss) as are a, b and the outputs:
    for each group h of PAIR_GROUPS, one AC run with group h's net driven in all six banks (the banks
    share no strap and the stages meet only through held nodes), the current into every other group's
    source over omega is its coupling to group h (p<bank>_<h><g>_<stage>)."""
    lines = filter_core(["Vin in 0 dc 1.0 ac 0"])
    for k in range(1, 4):
        lines += cap_nodes(k)
        lines += [f"Vt1g{g}s{k} xs{k}.xc1_t{g} 0 dc 1.0 ac 0" for g in GROUPS]
        lines += [f"Vt2g{g}s{k} xs{k}.xc2_t{g} 0 dc 0 ac 0" for g in GROUPS]
    lines += [".control", "let w = 2 * pi * 10k"]
    for h in PAIR_GROUPS:
        prints = []
        for k in range(1, 4):
            for bank in (1, 2):
                for g in range(h):
                    prints += [f"let p{bank}_{h}{g}_{k} = imag(i(vt{bank}g{g}s{k})) / w", f"print p{bank}_{h}{g}_{k}"]
        lines += ac_run([f"vt{bank}g{h}s{k}" for k in range(1, 4) for bank in (1, 2)], prints)
    return "\n".join(lines + [".endc"])


def bank_params(found, k, st):
    """Stage k's banks from the caps and couplings runs' values (found): for C1 (a to the output), Ca (a
    to ground) and C2 (b to ground) the word-0 part (c10, ca0, cb: the resistors' body capacitance, which
    the model holds apart, taken off) and each group's value (c1g<g>, cag<g>, c2g<g>: its lone word's
    figure less word 0's), and the couplings c1p<h><g>, c2p<h><g> of PAIR_GROUPS.  Refuses a group that
    adds no C1 or C2, a negative coupling, or a value that was not printed."""
    c_a = {w: need(found, f"c_a_{k}_w{w}")[0] for w in CAP_WORDS}
    c_1 = {w: need(found, f"c_1_{k}_w{w}")[0] for w in CAP_WORDS}
    c_bo = {w: need(found, f"c_bo_{k}_w{w}")[0] for w in CAP_WORDS}
    # word 0's C1 without the next stage's share (stage k + 1's a driven in the same run): stage 1's from
    # the run without stage 2's a, stage 2's less stage 3's share (stage 3 drives no stage)
    if k == 1:
        (c10,) = need(found, "c_1_1_alone")
    elif k == 2:
        c10 = c_1[0] - need(found, "c_1_2_from3")[0]
    else:
        c10 = c_1[0]
    out = {"c10": c10, "ca0": c_a[0] - c10 - 0.5 * (st["cr1"] + st["cr2"]), "cb": c_bo[0] - 0.5 * st["cr2"]}
    for g in GROUPS:
        word = 1 << g
        out[f"c1g{g}"] = c_1[word] - c_1[0]
        out[f"cag{g}"] = (c_a[word] - c_1[word]) - (c_a[0] - c_1[0])
        out[f"c2g{g}"] = c_bo[word] - c_bo[0]
        if not (out[f"c1g{g}"] > 0 and out[f"c2g{g}"] > 0):
            raise BenchError(f"stage {k}: group {g} adds {out[f'c1g{g}']:.3g} F to C1 and {out[f'c2g{g}']:.3g} F to "
                             f"C2: a driven node is not the stage's (xs{k}.a, xs{k}.b)")
    for bank in (1, 2):
        for h in PAIR_GROUPS:
            for g in range(h):
                (value,) = need(found, f"p{bank}_{h}{g}_{k}")
                if value < 0:
                    raise BenchError(f"stage {k}: the coupling of groups {g} and {h} in C{bank} reads {value:.3g} F")
                out[f"c{bank}p{h}{g}"] = value
    return out


def bank(word, params, name):
    """A bank of the model (models/maulden.va) at the select word: params[name + '0'] (c10, ca0, cb's
    fixed part is given as name0), plus each selected group's params[name + 'g<g>'], less twice each
    selected pair's coupling params[name + 'p<h><g>'] (pairs with the groups of PAIR_GROUPS, h > g)."""
    fixed = {"c1": "c10", "ca": "ca0", "c2": "cb"}[name]
    bits = [(word >> g) & 1 for g in GROUPS]
    total = params[fixed] + sum(params[f"{name}g{g}"] for g, on in enumerate(bits) if on)
    if name != "ca":
        total -= 2 * sum(params[f"{name}p{h}{g}"] for h in PAIR_GROUPS for g in range(h) if bits[h] and bits[g])
    return total


def stages_body():
    """The filter core (bias and the three stages, the last into 1 pF) fed through 1 kohm, the select
    lines at VDD levels; each stage's f0 (phase -90 degrees) and Q (|h| there) at each code."""
    lines = filter_core(["Vin src 0 dc 1.0 ac 1", "Rs src in 1k"]) + [".control", "let vhigh = @vdd[dc]"]
    for n in CODES:
        lines += code_lines(n) + ["ac dec 400 5k 200k"] + stage_measures(*[f"v({node})" for node in STAGE_NODES], n, "")
    return "\n".join(lines + [".endc"])


def stage_measures(v_in, v1, v2, v3, n, tag):
    lines = []
    for k, (a, b) in enumerate(((v_in, v1), (v1, v2), (v2, v3)), 1):
        lines += [f"let h{k} = {b} / {a}", f"let p{k} = 180 / pi * cph(h{k})", f"let m{k} = mag(h{k})",
                  f"meas ac f0{tag}_s{k}_n{n} when p{k}=-90", f"meas ac q{tag}_s{k}_n{n} find m{k} when p{k}=-90",
                  f"print f0{tag}_s{k}_n{n} q{tag}_s{k}_n{n}"]
    return lines


# ---------------------------------------------------------------------------------------------------
# the model's equations (the same as models/maulden.va), for the fit

def rtemp(r0, ta, tb, temp):
    dt = temp - 27.0
    return r0 * (1.0 + ta * dt + tb * dt * dt)


def miller_cc(path=ROOT / "cells" / "opamp.spice"):
    """The op-amp's Miller capacitor (F): its XCc line's w and l in cells/opamp.spice by the kit's
    cap_cmim (cells/cap_cmim.py), so that the model's gm1 = 2 pi gbw cc follows the circuit's."""
    try:
        return cap_cmim.miller_cc(path)
    except cap_cmim.CmimError as error:
        raise BenchError(f"the op-amp's Miller capacitor: {error}") from error


def opamp_derived(op):
    gm1 = 2 * math.pi * op["gbw"] * op["cc"]
    return gm1, op["a0"] / (gm1 * op["gm6"] * op["ro"])


# ---------------------------------------------------------------------------------------------------
# the model's runs

def model_card(name, op, stages, modes):
    """The model's .model line: the op-amp's op, each stage's stages[k - 1], the modes' ofs_step (V per
    code) and rpd (ohm) from modes, and the pins' threshold at half the corner's VDDD."""
    params = {"a0": op["a0"], "gbw": op["gbw"], "cc": op["cc"], "gm6": op["gm6"], "ro": op["ro"],
              "vth": float(env("SIGNOFF_VDDD")) / 2, "ofs_step": modes["ofs_step"], "rpd": modes["rpd"]}
    for k, st in enumerate(stages, 1):
        for key in STAGE_KEYS:
            params[f"{key}_{k}"] = st[key]
    words = [f"{key}={value:.9g}" for key, value in params.items()]
    text = "\n+ ".join(" ".join(words[j:j + 6]) for j in range(0, len(words), 6))
    return f".model {name} maulden_model {text}\n"


# a stage's parameters in the model: the resistors, then the banks (bank_params)
STAGE_KEYS = (("r1", "r2", "ta", "tb", "cr1", "cr2", "c10")
              + tuple(f"c1g{g}" for g in GROUPS) + tuple(f"c1p{h}{g}" for h in PAIR_GROUPS for g in range(h))
              + ("ca0",) + tuple(f"cag{g}" for g in GROUPS)
              + ("cb",) + tuple(f"c2g{g}" for g in GROUPS) + tuple(f"c2p{h}{g}" for h in PAIR_GROUPS for g in range(h)))


MODEL_MODE_PINS = ["pd", "ofs5", "ofs4", "ofs3", "ofs2", "ofs1", "ofs0"]   # the model's pd and ofs[5:0]


def alter_modes(pd, ofs, vddd=None):
    """Control lines that move the model deck's mode sources (vpd, vofs5..vofs0) to pd and the offset code
    ofs, at the pins' high level vddd (the corner's unless given)."""
    vddd = float(env("SIGNOFF_VDDD")) if vddd is None else vddd
    return "\n".join(f"alter v{pin} dc = {vddd * bit:g}" for pin, bit in
                     zip(MODEL_MODE_PINS, mode_levels(pd, ofs).values()))


def model_deck(osdi, params_file, body, band, t, supply=None, pd=0, ofs=0):
    """The model in the whole IP's bench conditions: 1 kohm source, 1 pF load, the pins at VDDD levels,
    the modes at pd and ofs (0 unless given); supply = (vdd, vddd) in place of the corner's (the model's
    transfer has no supply in it: only its pins' levels and its vdd pin take them)."""
    vdd, vddd = supply or (float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VDDD")))
    levels = pin_levels(band, t)
    pins = ["band1", "band0", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
    lines = [f"* Maulden model at {env('SIGNOFF_CORNER')}, supplies {vdd:g} V and {vddd:g} V", f".include {params_file}",
             "Vin src 0 dc 1.0 ac 1", "Rs src in 1k", "Cload out 0 1p", f"Vdd vdd 0 dc {vdd:g}"]
    names = ["vband1", "vband0", "vtrim5", "vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0"]
    for name, pin, bit in zip(names, pins, levels.values()):
        lines.append(f"{name} {pin} 0 dc {vddd * bit:g}")
    for pin, bit in zip(MODEL_MODE_PINS, mode_levels(pd, ofs).values()):
        lines.append(f"v{pin} {pin} 0 dc {vddd * bit:g}")
    pins += MODEL_MODE_PINS
    lines += ["NIP in out " + " ".join(pins) + " vdd 0 maulden_ip", ".control", f"pre_osdi {osdi}", body, ".endc",
              ".end", ""]
    return "\n".join(lines)


def model_trim(folder, osdi, params_file):
    """The trim procedure on the model's own two tones on the tester (band 52 kHz, t = 0): at 27 C, 3.3 V
    and the pins at 1.2 V whatever the corner (mauldenbench.trim's conditions; design review E2)."""
    body = "\n".join([f"set temp = {TESTER_TEMP:g}", "ac lin 1 1k 1k", "let tone_1k_db = db(v(out))", "print tone_1k_db",
                      "ac lin 1 78k 78k", "let tone_78k_db = db(v(out))", "print tone_78k_db"])
    found = run("model_trim27", model_deck(osdi, params_file, body, band=3, t=0, supply=(TESTER_VDD, TESTER_VDDD)),
                folder)
    g1k, g78k = need(found, "tone_1k_db", "tone_78k_db")
    return trim_code(folder / "model_trim_tones.csv", g1k, g78k)


def model_modes_body(temp):
    """The model's offset at each code of OFS_ENDS (the deck starts at the first) and its output with pd
    high (ofs = 0): operating points at temp, input 1.0 V."""
    lines = [f"set temp = {temp:g}"]
    for j, ofs in enumerate(OFS_ENDS):
        if j:
            lines.append(alter_modes(0, ofs))
        lines += ["op", f"let model_out_{ofs_tag(ofs)}_mv = 1e3 * (v(out) - v(in))", f"print model_out_{ofs_tag(ofs)}_mv"]
    lines += [alter_modes(1, 0), "op", "let model_pd_out_mv = 1e3 * v(out)", "print model_pd_out_mv"]
    return "\n".join(lines)


def band_sweeps(t):
    """Control lines: each band code with trim t, an AC sweep and its -3 dB frequency fc_<k>."""
    lines = []
    for band, fband in BANDS_HZ.items():
        k = int(fband / 1e3)
        lines += [alter_pins(band, t), "ac dec 100 500 300k", "let g = db(v(out))",
                  f"meas ac g1k_{k} find g at=1k", f"let gr = g - g1k_{k}", f"meas ac fc_{k} when gr=-3 fall=1",
                  f"print fc_{k}"]
    return lines


def model_stage_body(temp):
    """The model's own stages at the codes of CODES that the table gives, measured as the transistors'."""
    lines = [f"set temp = {temp:g}"]
    for n, (band, t) in code_pins().items():
        lines += [alter_pins(band, t), "ac dec 400 5k 200k"]
        lines += stage_measures("v(in)", "v(nip#s1)", "v(nip#s2)", "v(out)", n, "_model")
    return "\n".join(lines)


def code_pins():
    """For each count of CODES, a band and trim code whose table entry gives it."""
    found = {}
    for band, t, n, _ in gen_capcode_table.table():
        if n in CODES and n not in found:
            found[n] = (band, t)
    if set(found) != set(CODES):
        raise BenchError(f"the code table gives no code for N = {sorted(set(CODES) - set(found))}")
    return found


# ---------------------------------------------------------------------------------------------------

def measure():
    folder = Path(env("SIGNOFF_DIR"))
    temp = float(env("SIGNOFF_TEMP"))
    figures = []

    # 1. blocks
    found = run("opamp", block_deck("the op-amp", OPAMP))
    a0_db, a100k, ugf, zcl, zcl52, ro = need(found, "a0_db", "a_100k", "ugf_hz", "zcl_1meg", "zcl_52k", "ro_ol")
    op = {"a0": 10 ** (a0_db / 20), "gbw": a100k * 100e3, "cc": miller_cc(), "ro": ro}
    op["gm6"] = fit_gm6(op, zcl, 1e6)
    figures += [("opamp_a0_db", a0_db), ("opamp_gbw_hz", op["gbw"]), ("opamp_ugf_hz", ugf), ("opamp_cc_f", op["cc"]),
                ("opamp_ro_ohm", ro), ("opamp_zcl_1meg_ohm", zcl), ("opamp_zcl_52k_ohm", zcl52),
                ("opamp_gm6_s", op["gm6"]), ("model_zcl_52k_ohm", abs(zcl_model(op, 52e3)))]

    geo = []
    for name in STAGES:
        v = gen_biquads.values(name)
        if name in gen_biquads.SEGMENTS:
            geo.append((v["Lseg"], v["n1"], v["n2"]))
        elif v["m"] == 1:       # R1 and R2 one resistor each, of one length
            geo.append((gen_biquads.rppd_length_um(v["R1"]), 1, 1))
        else:
            raise BenchError(f"{name}: R2 of another length than R1 is not measured here")
    found = run("rppd", block_deck("rppd", rppd_body([g[0] for g in geo])))
    stages = []
    for k, (name, (length, n1, n2)) in enumerate(zip(STAGES, geo)):
        rs = need(found, *[f"r_{k}_{j}" for j in range(3)])
        (cbody,) = need(found, f"cbody_{k}")
        r0, ta, tb = fit_rt(rs)
        stages.append({"r1": n1 * r0, "r2": n2 * r0, "ta": ta, "tb": tb, "cr1": n1 * cbody, "cr2": n2 * cbody})
        figures += [(f"rppd_s{k + 1}_r0_ohm", r0), (f"rppd_s{k + 1}_ta", ta), (f"rppd_s{k + 1}_tb", tb),
                    (f"rppd_s{k + 1}_cbody_f", cbody)]

    found = run("caps", block_deck("the stages' capacitances", caps_body(), includes=SCHEMATIC_STAGES))
    found.update(run("couplings", block_deck("the banks' strap couplings", couplings_body(), includes=SCHEMATIC_STAGES)))
    for k, st in enumerate(stages, 1):
        st.update(bank_params(found, k, st))
        for n in CAP_CODES:
            word = gen_capcode_table.selects(n)
            figures += [(f"model_s{k}_{name}_n{n}_f", bank(word, st, name)) for name in ("c1", "ca", "c2")]

    found = run("stages", block_deck("the stages", stages_body(), includes=SCHEMATIC_STAGES))
    target = {}
    for k in range(1, 4):
        for n in CODES:
            target[(k, n)] = tuple(need(found, f"f0_s{k}_n{n}", f"q_s{k}_n{n}"))

    stage, includes = offset_stage()
    found = run("ofs", block_deck("the offset trim's step", ofs_body(stage), includes=includes))
    ends = need(found, *[f"out_{ofs_tag(ofs)}_mv" for ofs in OFS_ENDS])
    step_mv = (ends[1] - ends[0]) / (OFS_ENDS[1] - OFS_ENDS[0])
    (rpd,) = need(found, "rpd_ohm")
    if not rpd > 0:
        raise BenchError(f"the output pull's on-resistance is {rpd:.4g} ohm")
    modes = {"ofs_step": step_mv * 1e-3, "rpd": rpd}
    figures += [(f"ofs_{ofs_tag(ofs)}_mv", v) for ofs, v in zip(OFS_ENDS, ends)]
    figures += [("ofs_step_mv", step_mv), ("opamp_rpd_ohm", rpd)]

    # 3. the model: parameters, compile, its stages beside the transistors'
    params_file = folder / "model_params.spice"
    params_file.write_text(f"* Maulden model parameters at {env('SIGNOFF_CORNER')} (benches/model.py)\n"
                           + model_card("maulden_ip", op, stages, modes))
    osdi = folder / "maulden.osdi"
    done = subprocess.run(["openvaf", str(VA), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.exists():
        raise BenchError(f"openvaf failed on {VA.name}: {(done.stderr or done.stdout).strip()[-300:]}")
    found = run("model_stages", model_deck(osdi, params_file, model_stage_body(temp), band=3, t=0), folder)
    worst_q = worst_f0 = 0.0
    for k in range(1, 4):
        for n in CODES:
            f0m, qm = need(found, f"f0_model_s{k}_n{n}", f"q_model_s{k}_n{n}")
            f0t, qt = target[(k, n)]
            figures += [(f"q_s{k}_n{n}", qt), (f"model_q_s{k}_n{n}", qm),
                        (f"f0_s{k}_n{n}_hz", f0t), (f"model_f0_s{k}_n{n}_hz", f0m)]
            worst_q = max(worst_q, abs(100 * (qm / qt - 1)))
            worst_f0 = max(worst_f0, abs(100 * (f0m / f0t - 1)))
    figures += [("model_stage_q_dev_pct", worst_q), ("model_stage_f0_dev_pct", worst_f0)]
    if worst_q > Q_TOL or worst_f0 > F0_TOL:
        for name, value in figures:
            print(f"{name} = {value:.6g}")
        raise BenchError(f"the model's stages differ from the transistors' by {worst_q:.3g}% in Q and "
                         f"{worst_f0:.3g}% in f0 (at most {Q_TOL}% and {F0_TOL}%): model_fc would not count")

    # 4. the model's modes: its offset step beside the transistors', its output in power-down
    found = run("model_modes", model_deck(osdi, params_file, model_modes_body(temp), band=0, t=0, ofs=OFS_ENDS[0]),
                folder)
    mends = need(found, *[f"model_out_{ofs_tag(ofs)}_mv" for ofs in OFS_ENDS])
    (pd_out,) = need(found, "model_pd_out_mv")
    model_step = (mends[1] - mends[0]) / (OFS_ENDS[1] - OFS_ENDS[0])
    figures += [(f"model_ofs_{ofs_tag(ofs)}_mv", v) for ofs, v in zip(OFS_ENDS, mends)]
    figures += [("model_ofs_step_mv", model_step), ("model_pd_out_mv", pd_out)]
    if abs(model_step - step_mv) > OFS_TOL / 100 * abs(step_mv) or abs(pd_out) > PD_OUT_MV:
        for name, value in figures:
            print(f"{name} = {value:.6g}")
        raise BenchError(f"the model's offset step {model_step:.4g} mV against its ofs_step {step_mv:.4g} mV (at "
                         f"most {OFS_TOL}% apart), its output in power-down {pd_out:.4g} mV (at most {PD_OUT_MV} mV "
                         f"from vss): the model does not carry its mode pins")

    # 5. trim on the model, then each band on the model and on the transistors at the same codes
    t = model_trim(folder, osdi, params_file)
    found_m = run("model_bands", model_deck(osdi, params_file, "\n".join([f"set temp = {temp:g}"] + band_sweeps(t)),
                                            band=0, t=t), folder)
    found_t = run("bands", deck("\n".join([".control"] + band_sweeps(t) + [".endc"]), band=0, t=t, temp=temp))
    figures.append(("model_trim_t", t))
    agree = []
    for fband in BANDS_HZ.values():
        k = int(fband / 1e3)
        (fm,) = need(found_m, f"fc_{k}")
        (ft,) = need(found_t, f"fc_{k}")
        agree.append(100 * (fm / ft - 1))
        figures += [(f"model_fc_{k}k_hz", fm), (f"fc_{k}k_hz", ft), (f"agree_{k}k_pct", agree[-1])]
    figures.append(("fc_agree_pct", worst_of_bands(agree)))
    return figures


def worst_of_bands(agree):
    """fc_agree_pct: the largest |agreement| of the signed per-band figures (%), whatever its sign."""
    return max(abs(a) for a in agree)


def fit_rt(rs):
    """R0, ta, tb of R(T) = R0 (1 + ta dT + tb dT^2) through the three points of TEMPS."""
    (t1, t2, t3), (r1, r2, r3) = [x - 27.0 for x in TEMPS], rs
    if t2 != 0:
        raise BenchError("the rppd fit needs 27 C as its middle temperature")
    # r1 = r0 (1 + ta t1 + tb t1^2), r3 = r0 (1 + ta t3 + tb t3^2)
    y1, y3 = r1 / r2 - 1, r3 / r2 - 1
    tb = (y3 / t3 - y1 / t1) / (t3 - t1)
    ta = y1 / t1 - tb * t1
    return r2, ta, tb


def zcl_model(op, freq):
    """The model op-amp's closed-loop (follower) output impedance at freq."""
    s = 2j * math.pi * freq
    gm1, r1o = opamp_derived(op)
    cc, gm6, ro = op["cc"], op["gm6"], op["ro"]
    vx_per_vo = (gm1 + s * cc) / (1 / r1o + s * cc)
    return 1 / (1 / ro + s * cc + (gm6 - s * cc) * vx_per_vo)


def fit_gm6(op, zcl, freq):
    """gm6 such that the model follower's |Zout(freq)| is the transistors' (bisection in log gm6)."""
    lo, hi = 1e-6, 1.0
    if not abs(zcl_model({**op, "gm6": lo}, freq)) > zcl > abs(zcl_model({**op, "gm6": hi}, freq)):
        raise BenchError(f"no gm6 gives a closed-loop output impedance of {zcl:.4g} ohm at {freq:g} Hz")
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        if abs(zcl_model({**op, "gm6": mid}, freq)) > zcl:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


if __name__ == "__main__":
    main(measure)

#!/usr/bin/env python3
"""Types out cells/biquad_q052.spice, biquad_q071.spice and biquad_q193.spice from the unity-gain
Sallen-Key design equations (architecture.md, Blocks: biquad).  The three files are generated: edit
this script and run `python3 cells/gen_biquads.py`, never the files.

    w0 = 1 / sqrt(R1 R2 C1 C2),  Q = sqrt(R1 R2 C1 C2) / (C2 (R1 + R2))
    with m = R2 / R1 and n = C1 / C2:  Q = sqrt(m n) / (1 + m),  n = Q^2 (1 + m)^2 / m

All values at N = 128 units (52 kHz band, t = 0).  Units are square cap_cmim plates (1.5 fF/um2 and
40 aF/um of edge, the kit's model); rppd is 0.5 um wide, R = 507.81 ohm/um * L + 140 ohm (a scratch DC
run of the kit's typical model, 100 um and 1000 um long).
"""
import importlib.util
import math
import sys
from pathlib import Path

def _table():
    """The code table's generator (rtl/gen_capcode_table.py), for its N52 and N_OFF."""
    spec = importlib.util.spec_from_file_location("gen_capcode_table",
                                                  Path(__file__).resolve().parents[1] / "rtl" / "gen_capcode_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


F0 = 52e3            # Hz, the 52 kHz band
N0 = 128             # units at which C1 + C2 is given (sizes the units)
N52 = _table().N52   # units selected at 52 kHz, t = 0 (rtl/gen_capcode_table.py, N52)
N_OFF = _table().N_OFF   # the stages' common offset in units: each capacitor is Cu * (N + N_OFF) with the
                     # always-selected units (FIXED) and what sits fixed on a and b; R sets f0 = 52 kHz
                     # at N52 + N_OFF effective units
# name, Q (sixth-order Butterworth poles), m = R2/R1, C1 + C2 at N0 (pF), why; in the cascade's order
# (Maulden architecture, "Block diagram", revision 4: 0.518 -> 1.932 -> 0.707).
# C1 + C2 (revision 4, "Budgets": capacitance traded for MIM).  A stage's resistor noise power goes as
# 1/C at a fixed RC, the op-amps' does not, and its MIM area (units and dummies) as C, so the least total
# noise for a given area gives stage i a capacitance in proportion to sqrt(a_i / A_i), a_i its resistor
# noise power and A_i its MIM area a pF.  From the noise bench's shares in this order before the trade
# (ss_cold, 125 C, 52 kHz code: 113.2 uV in all; R1 and R2 noise 1294, 5304 and 2569 uV^2 for the Q =
# 0.518, 1.932 and 0.707 stages at 14, 52 and 14 pF; op-amps, banks and bias 3300 uV^2) and the areas of
# the whole IP's MIM line (about 2210, 2100 and 2150 um^2 a pF with dummies), the weights come out 0.20,
# 0.22 and 0.29, about 0.71x, 0.71x and 0.89x of the old values; then all a little lower (9.7, 35.5 and
# 12.2 pF), since the layout script's MIM line read 81.7% of MIM.gR at 10, 37 and 12.5 pF with every
# dummy, fixed unit and fixed-column dummy counted (E4), against the target of 80%; and 2% lower again
# (9.5, 34.7 and 12.0 pF) when the common offset of 22 units took the drawn C1 bank to four fixed columns
# (81.5% at 9.7, 35.5 and 12.2 pF).
STAGES = [
    ("biquad_q052", 0.5176, 1.0, 9.5,
     "Equal R: the least total R, so the least thermal noise, for its C.  Its R1 and R2\n"
     "*   make the least noise of the three stages: 9.5 pF (cells/gen_biquads.py, STAGES)."),
    ("biquad_q193", 1.9319, 2.0, 34.7,
     "m = 2 as planned; R2's noise reaches the output with a gain of about 2 Q^2 near f0, so this\n"
     "*   stage gets the most capacitance, 34.7 pF (cells/gen_biquads.py, STAGES)."),
    ("biquad_q071", 0.7071, 1.0, 12.0,
     "Equal R: the least total R, so the least thermal noise, for its C.  Last in the cascade, its\n"
     "*   resistors' noise reaches the output unfiltered: 12.0 pF (cells/gen_biquads.py, STAGES)."),
]
# QFIX: each stage's capacitor ratio n is raised by QFIX^2 over the ideal one, so that the stage's Q
# comes out at its target with the parasitics in place: the top-plate leads and switch junctions on a
# go to ground, not into C1, and the rppd bodies, the switches' series resistance, the op-amp's finite
# gain and bandwidth all lower or lift Q (design-review.md R1, R4).  Each factor is the product of
# target / measured Q at N = 128 over runs of the stageq bench at tt (signoff sim
# signoff/maulden.toml stageq --corner tt): with QFIX = 1, Q = 0.51356, 0.69049, 1.8183; with the
# first factors, Q = 0.51683, 0.70582, 1.9179; with the switches at R*C of about 25 ns (kw = 0.33 um
# per pF), Q = 0.52057, 0.71332 on the schematic stages and 1.9433 on the drawn stage, extracted
# (design review D7: the drawn stage is fitted on its extraction, since the stage the whole IP
# simulates is that one), then 1.9452 once its a and b lanes were shielded from the code lines;
# after the stage order 0.518 -> 1.932 -> 0.707, the capacitance traded down (STAGES) and the fixed
# units (FIXED), Q = 0.51768 and 0.71293 on the schematic stages; with the fixed units in the drawn
# stage too and the capacitance a little lower, Q = 0.51672, 1.9622 (drawn, extracted) and 0.70658;
# then, with one more fixed unit in each C1 and each schematic stage's C2, 0.51781, 1.9475 and 0.70530;
# with the drawn stage's C2 NMOS 3 times (XN) and its offsets brought together, expected (from the
# offsets' solve) 1.9255 on the drawn stage, then 1.9417 with no fixed C2 unit (stageq, tt);
# revision 5, the three stages drawn and extracted, the fixed units re-fitted (FIXED): Q = 0.5246,
# 1.9034 and 0.7088 (the mean of N = 86, 127, 128, 255, 256 and 391), then 0.5171, 1.9280 and 0.7079;
# targets 0.5176, 1.9319, 0.7071.  Then the Q = 1.932 stage 1.0% higher for the response's shape: its Q
# wanders by code (1.91-1.97: its small C2 unit against its groups' wiring), and the shape bench read
# 0.107 dB at 42 kHz, t = -24 (N = 110) with the mean on target, 0.095 dB with +0.5%, 0.062 dB with +1.0%
# (shape and stageq at tt; the Q = 0.518 stage 0.35% lower instead read 0.133 dB).
QFIX = {"biquad_q052": (0.5176 / 0.51356) * (0.5176 / 0.51683) * (0.5176 / 0.52057) * (0.5176 / 0.51768)
        * (0.5176 / 0.51672) * (0.5176 / 0.51781) * (0.5176 / 0.5246) * (0.5176 / 0.5171),
        "biquad_q071": (0.7071 / 0.69049) * (0.7071 / 0.70582) * (0.7071 / 0.71332) * (0.7071 / 0.71293)
        * (0.7071 / 0.70658) * (0.7071 / 0.70530) * (0.7071 / 0.7088) * (0.7071 / 0.7079),
        "biquad_q193": (1.9319 / 1.8183) * (1.9319 / 1.9179) * (1.9319 / 1.9433) * (1.9319 / 1.9452)
        * (1.9319 / 1.9622) * (1.9319 / 1.9475) * (1.9319 / 1.9255) * (1.9319 / 1.9417) * (1.9319 / 1.9034) * (1.9319 / 1.9280) * 1.010}
# F0FIX: each stage's R1 and R2 are scaled so that the three stages' f0 meet at N = 128: the extracted
# wiring of the drawn stage on a, b and the group plates (about 4% of f0 at N = 128), the estimates of
# the schematic stages and each op-amp's shift are not in the ideal equations, and stages of one
# Butterworth response must share f0, or its shape bends at every code (rows shape_dev and
# stage_f0_spread).  Each factor is the product of measured / target f0 at N = 128 over runs of the
# stageq bench at tt: first the drawn stage alone, 47341 Hz against the mean of the other two, 49260
# and 49165 Hz; after the stage order, the trade (STAGES) and the fixed units (FIXED), and with the
# fixed units and N_OFF as now (their shift of each stage's f0 computed from the offsets), 47063, 48155
# and 47301 Hz for the Q = 0.518, 1.932 and 0.707 stages against the mean of the first and last, 47182 Hz;
# then, against the Q = 0.518 stage at N = 96, 128 and 392, the drawn stage read +0.96, +0.20 and +0.84%
# (its group straps make its capacitance no line in N) and the Q = 0.707 stage -0.33, -0.37 and -0.47%:
# each is moved to the middle of its own spread, -0.58% and +0.40%; with the C2 banks' wider selecting
# NMOS (a trial, not kept: design notes, "headroom") the drawn stage read +0.19, -0.57 and -0.02% and the
# Q = 0.707 stage +0.18, +0.12 and +0.02%: moved by +0.19% and -0.10%, which leaves about 0.4% of spread,
# the drawn stage's own swing between N = 128 (its group 7 alone) and the other two codes (design notes,
# "stage f0 spread"); with the drawn stage's C2 NMOS 3 times (XN) and its fixed units as now it read
# +0.65, -0.06 and +0.63% against the Q = 0.518 stage with a factor of 1/1.003 more, which is left out.
# Revision 5, the three stages drawn and extracted, the fixed units re-fitted (FIXED) and Q centred
# (stageq at N = 86, 127, 128, 255, 256 and 391, tt): each stage moved so the largest spread over the
# six codes is least (the drawn banks' group wiring makes each stage's f0 wander by code a little
# differently, design notes, "Bank capacitance not a line in N"): the Q = 0.518 stage by 0.99691, the
# Q = 1.932 stage by 1.0081 / 1.0027 (and by 1 / 1.0018 once its Q was raised 1%, QFIX), the Q = 0.707
# stage by 0.9951 x 1.0004 (spread 0.17, 0.24, 0.20, 0.13, 0.11, 0.21% at the six codes); with the
# compact floorplans of the Q = 0.518 and 0.707 stages (their C2 lines longer) the Q = 1.932 stage by
# 1.0011 more.
F0FIX = {"biquad_q052": 47063.0 / 47182.0 * 0.99691,
         "biquad_q193": 47341.0 / ((49260.09 + 49165.04) / 2) * (48155.0 / 47182.0) * 1.0058 / 1.0019 * 1.0081 / 1.0027 / 1.0018 * 1.0011,
         "biquad_q071": 47301.0 / 47182.0 * (1 / 1.0040) * 1.0010 * 0.9951 * 1.0004}
# FIXED: always-selected units (no switch) in each stage's C1 and C2, as (f1, f2): whole units of the
# stage's own unit size, wired straight from hot to com (Maulden architecture, "Fixed units"; design
# review C4, F2).  What sits fixed on b (switch junctions, the op-amp's input, wiring), on a to ground
# and the op-amp's shift make Q fall at small N and give each stage its own n0 in f0 ~ 1/(N + n0);
# fixed units in C1 hold Q at every code, and in C2 they bring the three stages' n0 together.
# Sized so that each stage's effective offsets in C1 and C2 both come near the code table's common N_OFF
# (rtl/gen_capcode_table.py): offsets before the fixed units, from the stageq bench at tt (f0 and Q at
# N = 96 and 392, the drawn stage extracted): 3.5 and 4.4 units (Q = 0.518), 3.3 and 15.7 (Q = 1.932),
# 1.9 and 4.7 (Q = 0.707).
# With the drawn stage's C2 switches' NMOS 3 times (XN) its offsets were 4.1 and 15.6 units before fixed
# units, and the common offset 17 units.  (With the schematic stages' C2 banks switched at their bottom
# plates, a trial not kept, their C2 offsets rose to 19.7 and 21.3 units: design notes, "headroom".)
# Revision 5, the three stages drawn and extracted: each stage's offset o in f0 ~ 1/(N + o), read from
# f0 at N = 86 and 391 (stageq, tt), and its Q at the six codes: with no fixed units the Q = 0.518 and
# 0.707 stages read o = 10.1 and 8.5 units, about 0.55 a fixed unit (half a unit's share in C1 or C2),
# and their Q fell (0.518) or rose (0.707) with N, by 0.36% of Q per unit of o1 - o2; the Q = 1.932
# stage read 16.9 with (13, 0) (fixed C2 units there bring their own bus and column: (15, 5) read 21.3).
# So (5, 7), (13, 0) and (9, 7): o = 17.1, 17.2 and 17.4 against N_OFF = 17, the Q of the two outer
# stages flat within 0.3% over the codes.
FIXED = {"biquad_q052": (5, 7), "biquad_q193": (13, 0), "biquad_q071": (9, 7)}
# XN: the selecting NMOS of the drawn stage's C1 and C2 banks as a multiple of the bank rule's width
# (cells/capbank.spice, xn).  Its nodes a and b, in the middle of the cascade, swing about 0.39-1.61 V,
# and at the top of that swing the NMOS, with VDD = 3.0 V, has little gate drive left: its
# on-resistance, changing with the signal in series with the banks, set the THD at that stage's output.
# Scratch runs of the filter core at N = 116, a 1.0 Vpp tone at the stage's peak (41.5 kHz), THD at its
# output, at 3.0 V (tt / ff, 125 C / ss, 125 C): the bank rule alone -59.4 / -59.0 / -55.9 dBc; C2's NMOS
# 3 times -62.5 dBc at tt; C2's 3 times and C1's 2.4 times -65.5 / -62.1 / -62.7 dBc, but the wider C1
# switch cells broke M4.b in the drawn strip and cost supply rejection, so C1 keeps 1.  The headroom
# bench with (1, 3), whole IP, drawn stage extracted: -64.4 (tt), -62.5 (ff_hot), -60.8 dBc (ss, 125 C,
# crossings).  Wider PMOS made it worse (its junction to the VDD well is on a and b); the NMOS's gate at
# VDD couples the supply onto b, so only this stage takes it (design notes, "headroom").
XN = {"biquad_q193": (1, 3)}
# OFFSET: the stage that carries the offset trim's resistor (Maulden architecture, "Modes", Offset trim;
# design review F4, H4): the last stage, rppd from the stage's out to its op-amp's inverting input, whose
# net (the port inn) holds only the op-amp, this resistor and the offset DAC's output
# (cells/ofsdac.spice).  The DAC's current I through it moves the output by I R, which drifts only with
# the bias current and rppd's 170 ppm/K, not as a pair's I/gm.  R = 2.0 kohm with the DAC's unit of
# about 0.35 uA (10 uA / 30, and about 5% more from its reference copy's drain at 2.5 V) gives a step of
# 0.70 mV, the middle of the 0.5-0.9 mV window, so rppd's +-10% and the mirrors' spread keep it inside
# (scratch operating points of the bias block, the DAC and this stage: 0.742 mV at tt with 2.1 kohm,
# 0.798 at ss, 0.685 at ff, so 2.1 kohm x 0.70 / 0.742); its thermal noise, 6.6 nV/rtHz at 125 C, adds
# 0.2 uV to the 127 uV of the noise row (in quadrature), and with the inverting input's 0.3 pF it makes
# a pole near 250 MHz, far above the op-amp's 7 MHz.  Hung from out, the far side of the phase-margin bench's break
# at oa: on oa it would keep the follower's loop closed while the bench breaks it (H4).
OFFSET = {"biquad_q071": 2000.0}     # ohm


def follower(name):
    """The op-amp's lines (and the stage's extra port and its comment): a plain unity-gain follower, or,
    in the stage of OFFSET, the follower closed through the offset trim's resistor from out to inn."""
    if name not in OFFSET:
        return dict(inn_port="", inn_doc="", inn_net="out", follower=(
            "* unity-gain follower: inp = b, inn = out, output on oa (tied to out by the parent)\n"
            "XOA b out oa vbp pd vdd vss opamp\n"))
    ohms = OFFSET[name]
    return dict(inn_port=" inn", inn_net="inn, which Ro ties to out", inn_doc=(
        "*   inn: the op-amp's inverting input, for the offset DAC's current (cells/ofsdac.spice), which\n"
        "*   leaves the output at v(b) + I Ro: the offset trim (Maulden architecture, \"Modes\").\n"), follower=(
        f"* offset trim's resistor, {ohms / 1e3:g} kohm of rppd from out (the far side of the phase-margin break at\n"
        "* oa) to the inverting input: the DAC's unit current times Ro is the offset step (cells/gen_biquads.py,\n"
        "* OFFSET)\n"
        f"XRo out inn vss rppd w=0.5u l={rppd_length_um(ohms):.2f}u\n"
        "* unity-gain follower closed through Ro: inp = b, inn, output on oa (tied to out by the parent)\n"
        "XOA b inn oa vbp pd vdd vss opamp\n"))


# estimated wire loads (schematic only; the drawn block's extraction replaces them)
WIRE_AB_F = 15e-15   # a and b: about 150 um of Metal2 at 0.1 fF/um to the resistor and bank ends
WIRE_OUT_F = 30e-15  # out: the bank's bottom-plate bus and the route to the next stage

# The drawn stages (architecture.md, Layout): R1 and R2 as n1 and n2 equal rppd segments in series (one
# length, one orientation, so they match); each segment's value counts its own ends, so R1 and R2 keep
# their designed values.  n2 / n1 = m; the counts set the segments' length, which the layout
# (layout/biquad.py) stacks under the C1 switches: about 120-130 um in each stage (129.6, 121.6 and
# 128.4 um for the Q = 1.932, 0.518 and 0.707 stages), and n1 even, so that the chain's taps in, a and
# b fall on the chain's right ends.
DRAWN_STAGES = ("biquad_q052", "biquad_q193", "biquad_q071")
SEGMENTS = {"biquad_q052": (10, 10), "biquad_q193": (4, 8), "biquad_q071": (8, 8)}

TEMPLATE = """\
* {name}: unity-gain Sallen-Key low-pass stage, Q = {Q} (stage {k} of the sixth-order Butterworth).
* Generated by cells/gen_biquads.py from the equations below: edit the script, not this file.
* Ports: in out oa{inn_port} c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pd vdd vss.  c[8:0]: the shared capacitor code (VDD
*   levels); pd: power-down (VDD levels, 1 = off), to the op-amp.  oa is the op-amp's output pin: the
*   parent ties it to out.  Both feedback paths (out to the inverting input, and out through C1 to a
*   and b) start at out, so a phase-margin bench breaks the whole loop between oa and out.
{inn_doc}*   R1 from in to a, R2 from a to b (rppd); C1 bank from a (hot) to out (com); C2 bank from b (hot) to
*   vss (com); op-amp follower (inp = b, inn = {inn_net}, output oa = out).
*   w0 = 1 / sqrt(R1 R2 C1 C2),  Q = sqrt(R1 R2 C1 C2) / (C2 (R1 + R2)).
*   With m = R2/R1 and n = C1/C2:  Q = sqrt(m n) / (1 + m),  so n = Q^2 (1 + m)^2 / m.
* Capacitors given at N = {N0} units; R sets f0 = {f0k:g} kHz at N = {N52} (52 kHz band, t = 0), that is
*   at N52 + N_OFF = {neff:g} effective units (the always-selected units and what sits fixed on a and b):
*   m = {m:g}, n = {n:.4f} (the ideal ratio times QFIX^2 = {qfix2:.4f}, which centres Q with the
*   parasitics in place: see cells/gen_biquads.py);  C1 + C2 = {ctot:g} pF: C1 = {C1:.3f} pF, C2 = {C2:.3f} pF;
*   R1 = {R1:.2f} kohm, R2 = {R2:.2f} kohm.  {why}
* Each capacitor is C = Cu * (N + N_OFF) (N = 86..390 from the code), so every RC scales alike and Q stays.
* Units (cap_cmim): C1 unit {s1} x {s1} um = {c1u:.2f} fF, C2 unit {s2} x {s2} um = {c2u:.2f} fF
*   (ratio {rat:.4f} against n = {n:.4f}).
* rppd 0.5 um wide, thermal noise only (R1 and R2 carry no DC current).
.subckt {name} in out oa{inn_port} c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pd vdd vss
* R1 = {R1:.2f} kohm: sets w0 with R2 and the two banks
XR1 in a vss rppd w=0.5u l={L1:.2f}u
* R2 = {R2:.2f} kohm (m = {m:g})
XR2 a b vss rppd w=0.5u l={L2:.2f}u
* C1 bank, {C1:.3f} pF at N = {N0}: bottom plates on out (low impedance), top plates switched onto a
XC1 a out c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss capbank cw={s1}u cl={s1}u
* C2 bank, {C2:.3f} pF at N = {N0}: bottom plates on vss, top plates switched onto b
XC2 b vss c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss capbank cw={s2}u cl={s2}u
{fixed}{follower}* estimated wire loads (schematic only; extraction of the drawn block replaces them):
* a and b: {wab:g} fF each (about 150 um of Metal2 at 0.1 fF/um to the resistor and bank ends)
Cwa a vss {wab:g}f
Cwb b vss {wab:g}f
* out: {wout:g} fF (the bank's bottom-plate bus and the route to the next stage)
Cwo out vss {wout:g}f
.ends {name}
"""

DRAWN = """\
* {name}: unity-gain Sallen-Key low-pass stage, Q = {Q} (stage {stage} of the sixth-order Butterworth), as drawn.
* Generated by cells/gen_biquads.py from the equations below: edit the script, not this file.
* The drawn block's schematic (layout/biquad.py draws it; LVS compares against it): no estimated
*   wire loads and no estimated plate capacitors, since its extraction brings the real ones; its banks
*   are capbank_d (cells/capbank_d.spice), its resistors rppd segments as drawn.
* Ports: in out oa{inn_port} c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pd vdd vss.  c[8:0]: the shared capacitor code (VDD
*   levels); pd: power-down (VDD levels, 1 = off), to the op-amp.  oa is the op-amp's output pin: the
*   parent ties it to out.  Both feedback paths (out to the inverting input, and out through C1 to a
*   and b) start at out, so a phase-margin bench breaks the whole loop between oa and out.
{inn_doc}*   R1 from in to a, R2 from a to b (rppd); C1 bank from a (hot) to out (com); C2 bank from b (hot) to
*   vss (com); op-amp follower (inp = b, inn = {inn_net}, output oa = out).
*   w0 = 1 / sqrt(R1 R2 C1 C2),  Q = sqrt(R1 R2 C1 C2) / (C2 (R1 + R2)).
*   With m = R2/R1 and n = C1/C2:  Q = sqrt(m n) / (1 + m),  so n = Q^2 (1 + m)^2 / m.
* Capacitors given at N = {N0} units; R sets f0 = {f0k:g} kHz at N = {N52} (52 kHz band, t = 0), that is
*   at N52 + N_OFF = {neff:g} effective units (the always-selected units and what sits fixed on a and b):
*   m = {m:g}, n = {n:.4f} (the ideal ratio times QFIX^2 = {qfix2:.4f}, which centres Q with the
*   parasitics in place: see cells/gen_biquads.py, QFIX);  C1 + C2 = {ctot:g} pF: C1 = {C1:.3f} pF, C2 = {C2:.3f} pF;
*   R1 = {R1:.2f} kohm, R2 = {R2:.2f} kohm.  {why}
* Each capacitor is C = Cu * (N + N_OFF) (N = 86..390 from the code), so every RC scales alike and Q stays.
* Units (cap_cmim): C1 unit {s1} x {s1} um = {c1u:.2f} fF, C2 unit {s2} x {s2} um = {c2u:.2f} fF
*   (ratio {rat:.4f} against n = {n:.4f}).
* rppd 0.5 um wide, thermal noise only (R1 and R2 carry no DC current).  R1 = {n1} and R2 = {n2} equal
*   segments of {Lseg:.2f} um, {Rseg:.3f} kohm each with its ends (507.81 ohm/um * L + 140 ohm).
*   Body capacitance (design review C6), counted once, in the model: the kit's rppd model holds each
*   segment's capacitance to substrate while postsim is unset (0), as here and on every rppd of the
*   extracted block; Magic's extraction (signoff extract) puts each segment's poly-to-substrate
*   capacitance (about 11 fF) on a node of its own, the segment's body, joined to the segment's ends
*   by about 20 aF only, so it adds nothing to the ends' nets (a, b and the joints).
.subckt {name} in out oa{inn_port} c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pd vdd vss
* R1 = {R1:.2f} kohm in {n1} segments (in to a), then R2 = {R2:.2f} kohm in {n2} segments (a to b)
{resistors}
* C1 bank, {C1:.3f} pF at N = {N0}: bottom plates on out (low impedance), top plates switched onto a
XC1 a out c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss capbank_d cw={s1}u cl={s1}u xn={xn1}
* C2 bank, {C2:.3f} pF at N = {N0}: bottom plates on vss, top plates switched onto b
XC2 b vss c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss capbank_d cw={s2}u cl={s2}u xn={xn2}
{fixed}{follower}.ends {name}
"""


def unit_side_um(cu_ff):
    """Side s of a square cap_cmim plate with 1.5 s^2 + 0.16 s = cu_ff (fF), to 0.01 um."""
    return round((-0.16 + math.sqrt(0.16 ** 2 + 6.0 * cu_ff)) / 3.0, 2)


def plate_ff(s):
    return 1.5 * s * s + 0.16 * s


def rppd_length_um(ohms):
    return (ohms - 140.0) / 507.81


def values(name):
    """The stage's design values at N0 (ohm, pF, um): the one source of sizes for its schematic and,
    for a drawn stage, its layout (layout/biquad.py imports this)."""
    _, q, m, ctot_pf, why = next(spec for spec in STAGES if spec[0] == name)
    n = q * q * (1 + m) ** 2 / m * QFIX[name] ** 2
    c2 = ctot_pf / (1 + n)
    c1 = n * c2
    k = (N52 + N_OFF) / N0                                          # the capacitors at 52 kHz, effective
    r1 = 1.0 / (2 * math.pi * F0 * math.sqrt(m * c1 * c2) * k * 1e-12) * F0FIX.get(name, 1.0)   # w0 = 2 pi 52 kHz at N52
    r2 = m * r1
    s1, s2 = unit_side_um(c1 / N0 * 1e3), unit_side_um(c2 / N0 * 1e3)
    f1, f2 = FIXED[name]
    v = dict(name=name, Q=q, m=m, n=n, ctot=ctot_pf, C1=c1, C2=c2, R1=r1, R2=r2, s1=s1, s2=s2, why=why, k=k,
             f1=f1, f2=f2)
    if name in SEGMENTS:
        n1, n2 = SEGMENTS[name]
        # every segment alike: R1 / n1 = R2 / n2 (m = n2 / n1), each with its own ends (140 ohm)
        assert math.isclose(r2 / n2, r1 / n1)
        v.update(n1=n1, n2=n2, Lseg=rppd_length_um(r1 / n1))
    return v


def fixed_lines(v, unit, extra=""):
    """The stage's always-selected units: f1 units from a to out (C1) and f2 from b to vss (C2), each
    a whole unit of its bank with no switch; nothing when the stage has none."""
    lines = []
    for bank, hot, com, count, side in (("C1", "a", "out", v["f1"], v["s1"]), ("C2", "b", "vss", v["f2"], v["s2"])):
        if count:
            lines.append(f"* {bank}'s {count} always-selected units (no switch): hold Q and align f0 at every code")
            lines += [f"X{bank}f{i} {hot} {com}{extra} {unit} cw={side}u cl={side}u" for i in range(1, count + 1)]
    return "".join(line + "\n" for line in lines)


def stage(k, name, q, m, ctot_pf, why):
    v = values(name)
    n, c1, c2, r1, r2, s1, s2 = (v[key] for key in ("n", "C1", "C2", "R1", "R2", "s1", "s2"))
    return TEMPLATE.format(name=name, Q=q, k=k, N0=N0, f0k=F0 / 1e3, m=m, n=n, ctot=ctot_pf, C1=c1, C2=c2,
                           R1=r1 / 1e3, R2=r2 / 1e3, why=why, s1=s1, s2=s2, c1u=plate_ff(s1), c2u=plate_ff(s2),
                           rat=plate_ff(s1) / plate_ff(s2), qfix2=QFIX[name] ** 2, L1=rppd_length_um(r1), L2=rppd_length_um(r2),
                           wab=WIRE_AB_F * 1e15, N52=N52, wout=WIRE_OUT_F * 1e15, neff=N52 + N_OFF,
                           fixed=fixed_lines(v, "capbank_unit", " vss"), **follower(name))


def drawn(stage_no, name):
    """The drawn stage: no estimates (its extraction brings the real parasitics) and R1, R2 as equal
    rppd segments in series, as the layout draws them."""
    v = values(name)
    seg = f"{v['Lseg']:.2f}u"
    lines = []
    chain = ["in"] + [f"r1_{i}" for i in range(1, v["n1"])] + ["a"] + [f"r2_{i}" for i in range(1, v["n2"])] + ["b"]
    for i in range(v["n1"] + v["n2"]):
        tag = f"XR1{chr(97 + i)}" if i < v["n1"] else f"XR2{chr(97 + i - v['n1'])}"
        lines.append(f"{tag} {chain[i]} {chain[i + 1]} vss rppd w=0.5u l={seg}")
    return DRAWN.format(name=name, Q=v["Q"], stage=stage_no, N0=N0, f0k=F0 / 1e3, m=v["m"], n=v["n"], ctot=v["ctot"],
                        C1=v["C1"], C2=v["C2"], R1=v["R1"] / 1e3, R2=v["R2"] / 1e3, why=v["why"], s1=v["s1"], s2=v["s2"],
                        c1u=plate_ff(v["s1"]), c2u=plate_ff(v["s2"]), rat=plate_ff(v["s1"]) / plate_ff(v["s2"]),
                        qfix2=QFIX[name] ** 2, N52=N52, neff=N52 + N_OFF, n1=v["n1"], n2=v["n2"], Lseg=v["Lseg"],
                        Rseg=(507.81 * v["Lseg"] + 140.0) / 1e3, resistors="\n".join(lines),
                        fixed=fixed_lines(v, "capbank_d_unit"),
                        xn1=XN.get(name, (1, 1))[0], xn2=XN.get(name, (1, 1))[1], **follower(name))


def main(argv=None):
    """Write the three stages' files into cells/ (or into the folder given as the one argument)."""
    argv = sys.argv[1:] if argv is None else argv
    here = Path(argv[0]) if argv else Path(__file__).resolve().parent
    for k, spec in enumerate(STAGES, 1):
        text = drawn(k, spec[0]) if spec[0] in DRAWN_STAGES else stage(k, *spec)
        (here / f"{spec[0]}.spice").write_text(text)


if __name__ == "__main__":
    main()

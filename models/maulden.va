// maulden_model: behavioural model of the Maulden IP, the trimmed band-selectable sixth-order Butterworth
// low-pass (Maulden architecture, "Model").  Verilog-A for OpenVAF, continuous time only.
//
// Pins as the IP's: in, out, band1 band0 (band code), trim5..trim0 (trim code, two's complement), pd
// (1 = power-down) and ofs5..ofs0 (offset code, two's complement; Maulden architecture, "Modes"), all
// logic pins as voltages against vss with threshold vth; vdd and vss.  The model carries no supply
// current and no noise: it is the filter's small-signal transfer and its DC offset trim, for the long
// temperature sweeps.  The pins are static: a code or mode changes between analyses, not within one.
//
// Three unity-gain Sallen-Key stages k = 1, 2, 3 in the top's order (cells/maulden.spice: Q = 0.518, 1.932,
// 0.707; Maulden architecture, "Block diagram"; design review E7), stage k's parameters fitted on the
// top's k-th stage, each:
//   R1 from the stage input to a, R2 from a to b, rppd:  R(T) = R0 (1 + ta (T - 27) + tb (T - 27)^2),
//     each with half its body capacitance to vss at either end;
//   C1 from a to the stage output, a's own capacitance to ground Ca (switch junctions, plate leads and
//     wiring on a; lumped into C1 it would lift the Q = 1.932 stage's Q: design review D1) and C2 from b
//     to vss (everything on b goes to ground), each a bank of nine groups g0..g8 (1, 2, 4 ... 128 and 137
//     units) that the code's selects n[8:0] switch in:
//       C = c0 + sum over the selected groups g of cg  -  2 x sum over selected pairs (g, h) of p_hg
//     c0 the part that no select switches (wiring, the always-selected units, the idle groups' switches),
//     cg what group g adds when it alone is selected (its units and its wiring: a nearly constant 15-60
//     fF a group besides its units, so C is no line in N; design review J1), and p_hg the coupling
//     between the straps of groups g and h: while one is selected and the other parked it is part of
//     the bank, and each of cg and ch holds it, while both are selected it joins two nets of one node and
//     counts for neither.  Only the pairs with the two largest groups' straps (h = 7, 8) are kept; the
//     other pairs' couplings are about 3 fF at most (the drawn banks, extracted);
//   an op-amp follower (inp = b, inn = output): a two-stage Miller amplifier of DC gain a0 and
//   gain-bandwidth gbw, first stage gm1 = 2 pi gbw cc into x (resistance r1o), Miller cc from x to the
//   output, second stage gm6 with output resistance ro, so that a0 = gm1 r1o gm6 ro and the closed-loop
//   output impedance is the Miller op-amp's, about 1/gm6 near gbw (design review D8).
// Offset trim: ofs = -32 ofs5 + 16 ofs4 + 8 ofs3 + 4 ofs2 + 2 ofs1 + ofs0 moves the output by ofs x ofs_step:
//   stage 3's follower closes at b3 + ofs ofs_step (its first stage takes gm1 (V(b3, out) + ofs ofs_step)),
//   as the transistors' offset DAC sinks Iu ofs through Ro from out to the op-amp's inverting input
//   (cells/ofsdac.spice, cells/biquad_q071.spice): out = v(b) + Iu Ro ofs.
// Power-down (pd high): every stage's op-amp off (gm1 = gm6 = 0, no ro) and its output held to vss
//   through rpd, the op-amp's output pull (cells/opamp.spice, XMPo), so out is held low; the offset
//   goes with the first stage's gm1, as the DAC's currents go with the bias (cells/bias.spice).
// The selects n[8:0] (N = 1 n0 + 2 n1 + ... + 128 n7 + 137 n8 units in every bank) come from {band, trim}
// by the code logic's own table (models/capcode_table.vams, from rtl/gen_capcode_table.py like
// rtl/capcode_table.svh).
// Every parameter is set by the model bench (benches/model.py): from block simulations at the corner
// (each bank's c0, cg and p_hg on the netlist the whole IP uses, the drawn stages extracted),
// and cc from the op-amp's netlist (its XCc size, the kit's cap_cmim); ofs_step from the bias block, the
// offset DAC and the last stage at codes -32 and +31, and rpd from XMPo's device at the corner.

`include "disciplines.vams"
`include "constants.vams"

module maulden_model(in, out, band1, band0, trim5, trim4, trim3, trim2, trim1, trim0,
                     pd, ofs5, ofs4, ofs3, ofs2, ofs1, ofs0, vdd, vss);
  inout in, out, band1, band0, trim5, trim4, trim3, trim2, trim1, trim0, pd, ofs5, ofs4, ofs3, ofs2, ofs1, ofs0,
        vdd, vss;
  electrical in, out, band1, band0, trim5, trim4, trim3, trim2, trim1, trim0, pd, ofs5, ofs4, ofs3, ofs2, ofs1,
             ofs0, vdd, vss;
  electrical a1, b1, x1, s1;    // stage 1: a, b, op-amp inner node, output
  electrical a2, b2, x2, s2;    // stage 2
  electrical a3, b3, x3;        // stage 3 (its output is out)

  parameter real vth = 0.6 from (0:inf);          // logic threshold of the pins (half of VDDD)

  // the op-amp (one design in all three stages)
  parameter real a0 = 4000 from (1:inf);          // DC gain
  parameter real gbw = 6e6 from (0:inf);          // gain-bandwidth product (Hz)
  parameter real cc = 3.18e-12 from (0:inf);      // Miller capacitor (F; the bench reads it from cells/opamp.spice)
  parameter real gm6 = 3e-4 from (0:inf);         // second-stage transconductance (S)
  parameter real ro = 2e5 from (0:inf);           // open-loop output resistance (ohm)
  // the modes
  // defaults: the figures at tt, 27 C, 3.3 V of `signoff sim signoff/maulden.toml model --corner tt`
  parameter real ofs_step = 0.7026e-3;            // output step per offset code (V): Iu Ro, the transistors'
                                                  // (out at +31 - out at -32) / 63 (ofs_step_mv 0.70255)
  parameter real rpd = 3.01e3 from (0:inf);       // the held output's resistance to vss in power-down (ohm):
                                                  // XMPo, minimum hv NMOS, gate at VDD, drain at 10 mV
                                                  // (opamp_rpd_ohm 3009.8)

  // stage 1 (Q = 0.518; defaults are rough design values, every one is set by the model bench)
  parameter real r1_1 = 150e3 from (0:inf);       // R1 at 27 C (ohm)
  parameter real r2_1 = 150e3 from (0:inf);       // R2 at 27 C (ohm)
  parameter real ta_1 = 1.7e-4;                   // rppd first-order temperature coefficient (1/K)
  parameter real tb_1 = 4e-7;                     // second-order (1/K^2)
  parameter real cr1_1 = 0 from [0:inf);          // R1's body capacitance to vss (F), half at each end
  parameter real cr2_1 = 0 from [0:inf);
  // C1: its fixed part (F), each group's (F; defaults: the group's units of a rough unit) and the
  // couplings of groups 0..6 with group 7 and of 0..7 with group 8 (F)
  parameter real c10_1 = 0;
  parameter real c1g0_1 = 4e-14, c1g1_1 = 8e-14, c1g2_1 = 1.6e-13, c1g3_1 = 3.2e-13, c1g4_1 = 6.4e-13,
                 c1g5_1 = 1.28e-12, c1g6_1 = 2.56e-12, c1g7_1 = 5.12e-12, c1g8_1 = 5.48e-12;
  parameter real c1p70_1 = 0, c1p71_1 = 0, c1p72_1 = 0, c1p73_1 = 0, c1p74_1 = 0, c1p75_1 = 0, c1p76_1 = 0;
  parameter real c1p80_1 = 0, c1p81_1 = 0, c1p82_1 = 0, c1p83_1 = 0, c1p84_1 = 0, c1p85_1 = 0, c1p86_1 = 0,
                 c1p87_1 = 0;
  // Ca: a's fixed capacitance to ground and each group's share of it (F)
  parameter real ca0_1 = 0;
  parameter real cag0_1 = 0, cag1_1 = 0, cag2_1 = 0, cag3_1 = 0, cag4_1 = 0, cag5_1 = 0, cag6_1 = 0,
                 cag7_1 = 0, cag8_1 = 0;
  // C2: as C1, on b
  parameter real cb_1 = 0;
  parameter real c2g0_1 = 6e-14, c2g1_1 = 1.2e-13, c2g2_1 = 2.4e-13, c2g3_1 = 4.8e-13, c2g4_1 = 9.6e-13,
                 c2g5_1 = 1.92e-12, c2g6_1 = 3.84e-12, c2g7_1 = 7.68e-12, c2g8_1 = 8.22e-12;
  parameter real c2p70_1 = 0, c2p71_1 = 0, c2p72_1 = 0, c2p73_1 = 0, c2p74_1 = 0, c2p75_1 = 0, c2p76_1 = 0;
  parameter real c2p80_1 = 0, c2p81_1 = 0, c2p82_1 = 0, c2p83_1 = 0, c2p84_1 = 0, c2p85_1 = 0, c2p86_1 = 0,
                 c2p87_1 = 0;
  // stage 2 (Q = 1.932)
  parameter real r1_2 = 50e3 from (0:inf);
  parameter real r2_2 = 100e3 from (0:inf);
  parameter real ta_2 = 1.7e-4;
  parameter real tb_2 = 4e-7;
  parameter real cr1_2 = 0 from [0:inf);
  parameter real cr2_2 = 0 from [0:inf);
  parameter real c10_2 = 0;
  parameter real c1g0_2 = 3.5e-13, c1g1_2 = 7e-13, c1g2_2 = 1.4e-12, c1g3_2 = 2.8e-12, c1g4_2 = 5.6e-12,
                 c1g5_2 = 1.12e-11, c1g6_2 = 2.24e-11, c1g7_2 = 4.48e-11, c1g8_2 = 4.8e-11;
  parameter real c1p70_2 = 0, c1p71_2 = 0, c1p72_2 = 0, c1p73_2 = 0, c1p74_2 = 0, c1p75_2 = 0, c1p76_2 = 0;
  parameter real c1p80_2 = 0, c1p81_2 = 0, c1p82_2 = 0, c1p83_2 = 0, c1p84_2 = 0, c1p85_2 = 0, c1p86_2 = 0,
                 c1p87_2 = 0;
  parameter real ca0_2 = 0;
  parameter real cag0_2 = 0, cag1_2 = 0, cag2_2 = 0, cag3_2 = 0, cag4_2 = 0, cag5_2 = 0, cag6_2 = 0,
                 cag7_2 = 0, cag8_2 = 0;
  parameter real cb_2 = 0;
  parameter real c2g0_2 = 6e-14, c2g1_2 = 1.2e-13, c2g2_2 = 2.4e-13, c2g3_2 = 4.8e-13, c2g4_2 = 9.6e-13,
                 c2g5_2 = 1.92e-12, c2g6_2 = 3.84e-12, c2g7_2 = 7.68e-12, c2g8_2 = 8.22e-12;
  parameter real c2p70_2 = 0, c2p71_2 = 0, c2p72_2 = 0, c2p73_2 = 0, c2p74_2 = 0, c2p75_2 = 0, c2p76_2 = 0;
  parameter real c2p80_2 = 0, c2p81_2 = 0, c2p82_2 = 0, c2p83_2 = 0, c2p84_2 = 0, c2p85_2 = 0, c2p86_2 = 0,
                 c2p87_2 = 0;
  // stage 3 (Q = 0.707)
  parameter real r1_3 = 150e3 from (0:inf);
  parameter real r2_3 = 150e3 from (0:inf);
  parameter real ta_3 = 1.7e-4;
  parameter real tb_3 = 4e-7;
  parameter real cr1_3 = 0 from [0:inf);
  parameter real cr2_3 = 0 from [0:inf);
  parameter real c10_3 = 0;
  parameter real c1g0_3 = 6e-14, c1g1_3 = 1.2e-13, c1g2_3 = 2.4e-13, c1g3_3 = 4.8e-13, c1g4_3 = 9.6e-13,
                 c1g5_3 = 1.92e-12, c1g6_3 = 3.84e-12, c1g7_3 = 7.68e-12, c1g8_3 = 8.22e-12;
  parameter real c1p70_3 = 0, c1p71_3 = 0, c1p72_3 = 0, c1p73_3 = 0, c1p74_3 = 0, c1p75_3 = 0, c1p76_3 = 0;
  parameter real c1p80_3 = 0, c1p81_3 = 0, c1p82_3 = 0, c1p83_3 = 0, c1p84_3 = 0, c1p85_3 = 0, c1p86_3 = 0,
                 c1p87_3 = 0;
  parameter real ca0_3 = 0;
  parameter real cag0_3 = 0, cag1_3 = 0, cag2_3 = 0, cag3_3 = 0, cag4_3 = 0, cag5_3 = 0, cag6_3 = 0,
                 cag7_3 = 0, cag8_3 = 0;
  parameter real cb_3 = 0;
  parameter real c2g0_3 = 4e-14, c2g1_3 = 8e-14, c2g2_3 = 1.6e-13, c2g3_3 = 3.2e-13, c2g4_3 = 6.4e-13,
                 c2g5_3 = 1.28e-12, c2g6_3 = 2.56e-12, c2g7_3 = 5.12e-12, c2g8_3 = 5.48e-12;
  parameter real c2p70_3 = 0, c2p71_3 = 0, c2p72_3 = 0, c2p73_3 = 0, c2p74_3 = 0, c2p75_3 = 0, c2p76_3 = 0;
  parameter real c2p80_3 = 0, c2p81_3 = 0, c2p82_3 = 0, c2p83_3 = 0, c2p84_3 = 0, c2p85_3 = 0, c2p86_3 = 0,
                 c2p87_3 = 0;

`include "capcode_table.vams"

  // R(T) of an rppd resistor, dt = T - 27 C
  analog function real rtemp;
    input r0, ta, tb, dt;
    real r0, ta, tb, dt;
    rtemp = r0 * (1.0 + ta * dt + tb * dt * dt);
  endfunction

  // sum of v_g over the groups g that the select word n[8:0] selects
  analog function real selected;
    input n, v0, v1, v2, v3, v4, v5, v6, v7, v8;
    integer n;
    real v0, v1, v2, v3, v4, v5, v6, v7, v8;
    selected = (n & 1) * v0 + ((n >> 1) & 1) * v1 + ((n >> 2) & 1) * v2 + ((n >> 3) & 1) * v3
             + ((n >> 4) & 1) * v4 + ((n >> 5) & 1) * v5 + ((n >> 6) & 1) * v6 + ((n >> 7) & 1) * v7
             + ((n >> 8) & 1) * v8;
  endfunction

  integer code, n, ofs, n7, n8;
  real dt, gm1, r1o, on;
  real c1_1, ca_1, c2_1, c1_2, ca_2, c2_2, c1_3, ca_3, c2_3;

  analog begin
    // the code: {band, trim} -> the group selects n[8:0] (static pins)
    code = ((V(band1, vss) > vth) ? 128 : 0) + ((V(band0, vss) > vth) ? 64 : 0)
         + ((V(trim5, vss) > vth) ? 32 : 0) + ((V(trim4, vss) > vth) ? 16 : 0)
         + ((V(trim3, vss) > vth) ? 8 : 0) + ((V(trim2, vss) > vth) ? 4 : 0)
         + ((V(trim1, vss) > vth) ? 2 : 0) + ((V(trim0, vss) > vth) ? 1 : 0);
    n = capcode_sel(code);
    n7 = (n >> 7) & 1;
    n8 = (n >> 8) & 1;
    // the banks: fixed part, plus each selected group, less twice the coupling of each pair of selected
    // groups' straps (pairs with group 7: groups 0..6; with group 8: groups 0..7; n & 127, n & 255)
    c1_1 = c10_1 + selected(n, c1g0_1, c1g1_1, c1g2_1, c1g3_1, c1g4_1, c1g5_1, c1g6_1, c1g7_1, c1g8_1)
         - 2.0 * n7 * selected(n & 127, c1p70_1, c1p71_1, c1p72_1, c1p73_1, c1p74_1, c1p75_1, c1p76_1, 0, 0)
         - 2.0 * n8 * selected(n & 255, c1p80_1, c1p81_1, c1p82_1, c1p83_1, c1p84_1, c1p85_1, c1p86_1, c1p87_1, 0);
    ca_1 = ca0_1 + selected(n, cag0_1, cag1_1, cag2_1, cag3_1, cag4_1, cag5_1, cag6_1, cag7_1, cag8_1);
    c2_1 = cb_1 + selected(n, c2g0_1, c2g1_1, c2g2_1, c2g3_1, c2g4_1, c2g5_1, c2g6_1, c2g7_1, c2g8_1)
         - 2.0 * n7 * selected(n & 127, c2p70_1, c2p71_1, c2p72_1, c2p73_1, c2p74_1, c2p75_1, c2p76_1, 0, 0)
         - 2.0 * n8 * selected(n & 255, c2p80_1, c2p81_1, c2p82_1, c2p83_1, c2p84_1, c2p85_1, c2p86_1, c2p87_1, 0);
    c1_2 = c10_2 + selected(n, c1g0_2, c1g1_2, c1g2_2, c1g3_2, c1g4_2, c1g5_2, c1g6_2, c1g7_2, c1g8_2)
         - 2.0 * n7 * selected(n & 127, c1p70_2, c1p71_2, c1p72_2, c1p73_2, c1p74_2, c1p75_2, c1p76_2, 0, 0)
         - 2.0 * n8 * selected(n & 255, c1p80_2, c1p81_2, c1p82_2, c1p83_2, c1p84_2, c1p85_2, c1p86_2, c1p87_2, 0);
    ca_2 = ca0_2 + selected(n, cag0_2, cag1_2, cag2_2, cag3_2, cag4_2, cag5_2, cag6_2, cag7_2, cag8_2);
    c2_2 = cb_2 + selected(n, c2g0_2, c2g1_2, c2g2_2, c2g3_2, c2g4_2, c2g5_2, c2g6_2, c2g7_2, c2g8_2)
         - 2.0 * n7 * selected(n & 127, c2p70_2, c2p71_2, c2p72_2, c2p73_2, c2p74_2, c2p75_2, c2p76_2, 0, 0)
         - 2.0 * n8 * selected(n & 255, c2p80_2, c2p81_2, c2p82_2, c2p83_2, c2p84_2, c2p85_2, c2p86_2, c2p87_2, 0);
    c1_3 = c10_3 + selected(n, c1g0_3, c1g1_3, c1g2_3, c1g3_3, c1g4_3, c1g5_3, c1g6_3, c1g7_3, c1g8_3)
         - 2.0 * n7 * selected(n & 127, c1p70_3, c1p71_3, c1p72_3, c1p73_3, c1p74_3, c1p75_3, c1p76_3, 0, 0)
         - 2.0 * n8 * selected(n & 255, c1p80_3, c1p81_3, c1p82_3, c1p83_3, c1p84_3, c1p85_3, c1p86_3, c1p87_3, 0);
    ca_3 = ca0_3 + selected(n, cag0_3, cag1_3, cag2_3, cag3_3, cag4_3, cag5_3, cag6_3, cag7_3, cag8_3);
    c2_3 = cb_3 + selected(n, c2g0_3, c2g1_3, c2g2_3, c2g3_3, c2g4_3, c2g5_3, c2g6_3, c2g7_3, c2g8_3)
         - 2.0 * n7 * selected(n & 127, c2p70_3, c2p71_3, c2p72_3, c2p73_3, c2p74_3, c2p75_3, c2p76_3, 0, 0)
         - 2.0 * n8 * selected(n & 255, c2p80_3, c2p81_3, c2p82_3, c2p83_3, c2p84_3, c2p85_3, c2p86_3, c2p87_3, 0);
    // the modes: on = 0 in power-down; ofs in two's complement (-32..+31)
    on = (V(pd, vss) > vth) ? 0.0 : 1.0;
    ofs = ((V(ofs5, vss) > vth) ? -32 : 0) + ((V(ofs4, vss) > vth) ? 16 : 0)
        + ((V(ofs3, vss) > vth) ? 8 : 0) + ((V(ofs2, vss) > vth) ? 4 : 0)
        + ((V(ofs1, vss) > vth) ? 2 : 0) + ((V(ofs0, vss) > vth) ? 1 : 0);
    dt = $temperature - `P_CELSIUS0 - 27.0;
    gm1 = 2.0 * `M_PI * gbw * cc;
    r1o = a0 / (gm1 * gm6 * ro);

    // stage 1 (Q = 0.518): in -> s1
    I(in, a1) <+ V(in, a1) / rtemp(r1_1, ta_1, tb_1, dt);
    I(a1, b1) <+ V(a1, b1) / rtemp(r2_1, ta_1, tb_1, dt);
    I(in, vss) <+ 0.5 * cr1_1 * ddt(V(in, vss));
    I(a1, vss) <+ (0.5 * cr1_1 + 0.5 * cr2_1 + ca_1) * ddt(V(a1, vss));
    I(a1, s1) <+ c1_1 * ddt(V(a1, s1));
    I(b1, vss) <+ (0.5 * cr2_1 + c2_1) * ddt(V(b1, vss));
    I(x1, vss) <+ on * gm1 * V(b1, s1) + V(x1, vss) / r1o;
    I(x1, s1) <+ cc * ddt(V(x1, s1));
    I(s1, vss) <+ on * (gm6 * V(x1, vss) + V(s1, vss) / ro) + (1.0 - on) * V(s1, vss) / rpd;

    // stage 2 (Q = 1.932): s1 -> s2
    I(s1, a2) <+ V(s1, a2) / rtemp(r1_2, ta_2, tb_2, dt);
    I(a2, b2) <+ V(a2, b2) / rtemp(r2_2, ta_2, tb_2, dt);
    I(s1, vss) <+ 0.5 * cr1_2 * ddt(V(s1, vss));
    I(a2, vss) <+ (0.5 * cr1_2 + 0.5 * cr2_2 + ca_2) * ddt(V(a2, vss));
    I(a2, s2) <+ c1_2 * ddt(V(a2, s2));
    I(b2, vss) <+ (0.5 * cr2_2 + c2_2) * ddt(V(b2, vss));
    I(x2, vss) <+ on * gm1 * V(b2, s2) + V(x2, vss) / r1o;
    I(x2, s2) <+ cc * ddt(V(x2, s2));
    I(s2, vss) <+ on * (gm6 * V(x2, vss) + V(s2, vss) / ro) + (1.0 - on) * V(s2, vss) / rpd;

    // stage 3 (Q = 0.707): s2 -> out, its follower closed at b3 + ofs ofs_step
    I(s2, a3) <+ V(s2, a3) / rtemp(r1_3, ta_3, tb_3, dt);
    I(a3, b3) <+ V(a3, b3) / rtemp(r2_3, ta_3, tb_3, dt);
    I(s2, vss) <+ 0.5 * cr1_3 * ddt(V(s2, vss));
    I(a3, vss) <+ (0.5 * cr1_3 + 0.5 * cr2_3 + ca_3) * ddt(V(a3, vss));
    I(a3, out) <+ c1_3 * ddt(V(a3, out));
    I(b3, vss) <+ (0.5 * cr2_3 + c2_3) * ddt(V(b3, vss));
    I(x3, vss) <+ on * gm1 * (V(b3, out) + ofs * ofs_step) + V(x3, vss) / r1o;
    I(x3, out) <+ cc * ddt(V(x3, out));
    I(out, vss) <+ on * (gm6 * V(x3, vss) + V(out, vss) / ro) + (1.0 - on) * V(out, vss) / rpd;
  end
endmodule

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
//   C1 = cu1 N + c10 from a to the stage output (c10: what no code selects, such as wiring between a and
//     the output and any always-selected units);  a's own capacitance to ground Ca = ka N + ca0 (switch
//     junctions, plate leads and wiring on a; lumped into C1 it would lift the Q = 1.932 stage's Q:
//     design review D1);
//   C2 = cu2 N + cb from b to vss (everything on b goes to ground, always-selected units in cb);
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
// N, the count of units every bank selects, comes from {band, trim} by the code logic's table
// (models/capcode_table.vams, from rtl/gen_capcode_table.py like rtl/capcode_table.svh).
// Every parameter is set by the model bench (benches/model.py): from block simulations at the corner,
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
  parameter real cu1_1 = 4e-14 from (0:inf);      // C1 per unit (F)
  parameter real c10_1 = 0;                       // C1's part that no unit selects (F)
  parameter real cu2_1 = 6e-14 from (0:inf);      // C2 per unit (F)
  parameter real cb_1 = 0;                        // fixed capacitance on b (F)
  parameter real ka_1 = 0;                        // a's capacitance to ground per unit (F)
  parameter real ca0_1 = 0;                       // a's fixed capacitance to ground (F)
  // stage 2 (Q = 1.932)
  parameter real r1_2 = 50e3 from (0:inf);
  parameter real r2_2 = 100e3 from (0:inf);
  parameter real ta_2 = 1.7e-4;
  parameter real tb_2 = 4e-7;
  parameter real cr1_2 = 0 from [0:inf);
  parameter real cr2_2 = 0 from [0:inf);
  parameter real cu1_2 = 3.5e-13 from (0:inf);
  parameter real c10_2 = 0;
  parameter real cu2_2 = 6e-14 from (0:inf);
  parameter real cb_2 = 0;
  parameter real ka_2 = 0;
  parameter real ca0_2 = 0;
  // stage 3 (Q = 0.707)
  parameter real r1_3 = 150e3 from (0:inf);
  parameter real r2_3 = 150e3 from (0:inf);
  parameter real ta_3 = 1.7e-4;
  parameter real tb_3 = 4e-7;
  parameter real cr1_3 = 0 from [0:inf);
  parameter real cr2_3 = 0 from [0:inf);
  parameter real cu1_3 = 6e-14 from (0:inf);
  parameter real c10_3 = 0;
  parameter real cu2_3 = 4e-14 from (0:inf);
  parameter real cb_3 = 0;
  parameter real ka_3 = 0;
  parameter real ca0_3 = 0;

`include "capcode_table.vams"

  // R(T) of an rppd resistor, dt = T - 27 C
  analog function real rtemp;
    input r0, ta, tb, dt;
    real r0, ta, tb, dt;
    rtemp = r0 * (1.0 + ta * dt + tb * dt * dt);
  endfunction

  integer code, n, ofs;
  real dt, gm1, r1o, on;

  analog begin
    // the code: {band, trim} -> N (static pins)
    code = ((V(band1, vss) > vth) ? 128 : 0) + ((V(band0, vss) > vth) ? 64 : 0)
         + ((V(trim5, vss) > vth) ? 32 : 0) + ((V(trim4, vss) > vth) ? 16 : 0)
         + ((V(trim3, vss) > vth) ? 8 : 0) + ((V(trim2, vss) > vth) ? 4 : 0)
         + ((V(trim1, vss) > vth) ? 2 : 0) + ((V(trim0, vss) > vth) ? 1 : 0);
    n = capcode_n(code);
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
    I(a1, vss) <+ (0.5 * cr1_1 + 0.5 * cr2_1 + ka_1 * n + ca0_1) * ddt(V(a1, vss));
    I(a1, s1) <+ (cu1_1 * n + c10_1) * ddt(V(a1, s1));
    I(b1, vss) <+ (0.5 * cr2_1 + cu2_1 * n + cb_1) * ddt(V(b1, vss));
    I(x1, vss) <+ on * gm1 * V(b1, s1) + V(x1, vss) / r1o;
    I(x1, s1) <+ cc * ddt(V(x1, s1));
    I(s1, vss) <+ on * (gm6 * V(x1, vss) + V(s1, vss) / ro) + (1.0 - on) * V(s1, vss) / rpd;

    // stage 2 (Q = 1.932): s1 -> s2
    I(s1, a2) <+ V(s1, a2) / rtemp(r1_2, ta_2, tb_2, dt);
    I(a2, b2) <+ V(a2, b2) / rtemp(r2_2, ta_2, tb_2, dt);
    I(s1, vss) <+ 0.5 * cr1_2 * ddt(V(s1, vss));
    I(a2, vss) <+ (0.5 * cr1_2 + 0.5 * cr2_2 + ka_2 * n + ca0_2) * ddt(V(a2, vss));
    I(a2, s2) <+ (cu1_2 * n + c10_2) * ddt(V(a2, s2));
    I(b2, vss) <+ (0.5 * cr2_2 + cu2_2 * n + cb_2) * ddt(V(b2, vss));
    I(x2, vss) <+ on * gm1 * V(b2, s2) + V(x2, vss) / r1o;
    I(x2, s2) <+ cc * ddt(V(x2, s2));
    I(s2, vss) <+ on * (gm6 * V(x2, vss) + V(s2, vss) / ro) + (1.0 - on) * V(s2, vss) / rpd;

    // stage 3 (Q = 0.707): s2 -> out, its follower closed at b3 + ofs ofs_step
    I(s2, a3) <+ V(s2, a3) / rtemp(r1_3, ta_3, tb_3, dt);
    I(a3, b3) <+ V(a3, b3) / rtemp(r2_3, ta_3, tb_3, dt);
    I(s2, vss) <+ 0.5 * cr1_3 * ddt(V(s2, vss));
    I(a3, vss) <+ (0.5 * cr1_3 + 0.5 * cr2_3 + ka_3 * n + ca0_3) * ddt(V(a3, vss));
    I(a3, out) <+ (cu1_3 * n + c10_3) * ddt(V(a3, out));
    I(b3, vss) <+ (0.5 * cr2_3 + cu2_3 * n + cb_3) * ddt(V(b3, vss));
    I(x3, vss) <+ on * gm1 * (V(b3, out) + ofs * ofs_step) + V(x3, vss) / r1o;
    I(x3, out) <+ cc * ddt(V(x3, out));
    I(out, vss) <+ on * (gm6 * V(x3, vss) + V(out, vss) / ro) + (1.0 - on) * V(out, vss) / rpd;
  end
endmodule

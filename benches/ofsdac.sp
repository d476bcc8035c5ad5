Maulden offset DAC: every code's output in the last stage, monotonic (row ofs_monotonic)
* Maulden architecture, "Modes": offset trim ("monotonic").  The bias block, the offset DAC
* (cells/ofsdac.spice) and the last stage (biquad_q071 with its Ro and its op-amp) as in the filter, the
* stage fed at 1.0 V (the previous stage's output, low impedance), code lines at N = 128 (c7) and the
* DAC's lines d[5:0] driven at VDD levels as the level shifters do.  For every code -32..+31 in turn (one
* DC sweep of the code), the operating point's v(out) - v(in):
*   min_step_mv: the least of the 63 steps between neighbouring codes, in mV (row ofs_monotonic: at
*                least 0.25 mV, half the least step the ofs_step row allows, so the DAC is monotonic
*                with a differential error better than -0.5 of a step);
*   max_step_mv: the greatest step (printed), mean_step_mv: the span over 63 (printed).
* the last stage: a listed, drawn cell (its extracted netlist comes with the models)
Vdd vdd 0 dc {vdd}
Ib 0 ibias dc 10u
Vpd pd 0 dc 0
XB ibias vbp pd vdd 0 bias
Vin in 0 dc 1.0
Vc8 c8 0 dc 0
Vc7 c7 0 dc {vdd}
Vc6 c6 0 dc 0
Vc5 c5 0 dc 0
Vc4 c4 0 dc 0
Vc3 c3 0 dc 0
Vc2 c2 0 dc 0
Vc1 c1 0 dc 0
Vc0 c0 0 dc 0
* the offset code as one swept source, code -32..+31; each DAC line d_k is bit k of the code's two's
* complement word w = code + 64 (code < 0), at VDD levels as the level shifters drive it
Vcode code 0 dc -32
Bd5 d5 0 V = {vdd} * (floor((v(code) + 64*(v(code) < 0) + 0.5)/32) - 2*floor((v(code) + 64*(v(code) < 0) + 0.5)/64))
Bd4 d4 0 V = {vdd} * (floor((v(code) + 64*(v(code) < 0) + 0.5)/16) - 2*floor((v(code) + 64*(v(code) < 0) + 0.5)/32))
Bd3 d3 0 V = {vdd} * (floor((v(code) + 64*(v(code) < 0) + 0.5)/8) - 2*floor((v(code) + 64*(v(code) < 0) + 0.5)/16))
Bd2 d2 0 V = {vdd} * (floor((v(code) + 64*(v(code) < 0) + 0.5)/4) - 2*floor((v(code) + 64*(v(code) < 0) + 0.5)/8))
Bd1 d1 0 V = {vdd} * (floor((v(code) + 64*(v(code) < 0) + 0.5)/2) - 2*floor((v(code) + 64*(v(code) < 0) + 0.5)/4))
Bd0 d0 0 V = {vdd} * (floor((v(code) + 64*(v(code) < 0) + 0.5)/1) - 2*floor((v(code) + 64*(v(code) < 0) + 0.5)/2))
XS3 in out out inn c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pd vdd 0 biquad_q071
XD inn d5 d4 d3 d2 d1 d0 vbp pd vdd 0 ofsdac
Cload out 0 1p
.control
* every code in one DC sweep: each code's operating point starts from its neighbour's (the former
* loop of 64 operating points, each from scratch, read the same figures within 0.5 uV of a 0.65-0.76 mV step: design review K5)
dc vcode -32 31 1
let vmv = 1e3*(v(out) - v(in))
let st = vmv[1,63] - vmv[0,62]
let min_step_mv = vecmin(st)
let max_step_mv = vecmax(st)
let mean_step_mv = (vmv[63] - vmv[0])/63
print min_step_mv max_step_mv mean_step_mv
.endc

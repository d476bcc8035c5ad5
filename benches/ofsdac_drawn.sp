Maulden offset DAC, drawn: every code's output in the last stage, monotonic (row ofs_monotonic of signoff/ofsdac.toml)
* The bench of signoff/ofsdac.toml, the drawn offset DAC's own configuration: the netlist and the
* control block below are benches/ofsdac.sp's, line for line (tests/test_ofsdac_layout.py holds them
* equal), the same row on the same figure ofsdac.min_step_mv.  Here the DAC (cells/ofsdac.spice, the
* configuration's one cell) is simulated extracted from build/layout/ofsdac.gds, and its neighbours,
* which are not cells of this configuration, come from their schematics, included below as
* benches/pm_q071.sp includes its neighbours: the bias block (cells/bias.spice) and the last stage
* biquad_q071 with its Ro and its op-amp (cells/biquad_q071.spice and the bank, switch cell and op-amp
* that it instantiates).  At an operating point the stage's extracted capacitance plays no part, and
* Ro is the same rppd in schematic and layout.
* benches/ofsdac.sp (in signoff/maulden.toml, where all of these are listed cells) measures:
* Maulden architecture, "Modes": offset trim ("monotonic").  The bias block, the offset DAC
* (cells/ofsdac.spice) and the last stage (biquad_q071 with its Ro and its op-amp) as in the filter, the
* stage fed at 1.0 V (the previous stage's output, low impedance), code lines at N = 128 (c7) and the
* DAC's lines d[5:0] driven at VDD levels as the level shifters do.  For every code -32..+31 in turn,
* the operating point's v(out) - v(in):
*   min_step_mv: the least of the 63 steps between neighbouring codes, in mV (row ofs_monotonic: at
*                least 0.25 mV, half the least step the ofs_step row allows, so the DAC is monotonic
*                with a differential error better than -0.5 of a step);
*   max_step_mv: the greatest step (printed), mean_step_mv: the span over 63 (printed).
* the neighbours, from their schematics
.include $ROOT/cells/opamp.spice
.include $ROOT/cells/capbank.spice
.include $ROOT/cells/capbank_d.spice
.include $ROOT/cells/biquad_q071.spice
.include $ROOT/cells/bias.spice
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
Vd5 d5 0 dc 0
Vd4 d4 0 dc 0
Vd3 d3 0 dc 0
Vd2 d2 0 dc 0
Vd1 d1 0 dc 0
Vd0 d0 0 dc 0
XS3 in out out inn c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pd vdd 0 biquad_q071
XD inn d5 d4 d3 d2 d1 d0 vbp pd vdd 0 ofsdac
Cload out 0 1p
.control
let vh = @vdd[dc]
let code = -32
let min_step_mv = 1e9
let max_step_mv = -1e9
* every vector the loop sets is made here, before the first analysis, so it lives in the constant plot
* and keeps its value across the operating points (each makes a plot of its own)
let w = 0
let rest = 0
let bit = 0
let lev = 0
let vmv = 0
let vprev = 0
let v_first = 0
let st = 0
let mean_step_mv = 0
while code < 32
  let w = code
  if code < 0
    let w = code + 64
  end
  let rest = w
  foreach k 5 4 3 2 1 0
    let bit = floor(rest/(2^$k))
    let rest = rest - bit*(2^$k)
    let lev = bit*vh
    alter vd$k dc = $&lev
  end
  op
  let vmv = 1e3*(v(out) - v(in))
  if code = -32
    let v_first = vmv
  else
    let st = vmv - vprev
    if st < min_step_mv
      let min_step_mv = st
    end
    if st > max_step_mv
      let max_step_mv = st
    end
  end
  let vprev = vmv
  let code = code + 1
end
let mean_step_mv = (vprev - v_first)/63
print min_step_mv max_step_mv mean_step_mv
.endc

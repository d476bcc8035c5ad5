Maulden offset trim: the output's step and range through the pins ofs[5:0] (rows ofs_step, ofs_range)
* Maulden architecture, "Modes": offset trim.  The whole IP at its operating point, the input at 1.0 V
* (through 1 kohm), band 00 (reset state), t = 0, pd = 0; ofs set on the pins (VDDD levels) to -32, 0
* and +31 in turn (two's complement).  The row runs at 27 C (at = {temp = 27}) at every process corner.
*   ofs_m32_mv, ofs_0_mv, ofs_p31_mv: v(out) - v(in) at each code, in mV (printed);
*   step_mv:  (v at +31 - v at -32) / 63, the mean step, in mV per code (row ofs_step, 0.5 to 0.9 mV);
*   range_mv: the smaller of the two spans from code 0, v(+31) - v(0) and v(0) - v(-32), in mV: the
*             correction each way (row ofs_range, at least 15 mV each way).
.param vdd_ac=0 pb1=0 pb0=0 pt5=0 pt4=0 pt3=0 pt2=0 pt1=0 pt0=0 ppd=0 po5=0 po4=0 po3=0 po2=0 po1=0 po0=0
.include $ROOT/benches/fixture_ip.spice
Vin src 0 dc 1.0
.control
let vh = @vddd[dc]
* the figures are made here, before the first analysis, so they live in the constant plot and keep
* their values across the operating points (each makes a plot of its own)
let ofs_0_mv = 0
let ofs_m32_mv = 0
let ofs_p31_mv = 0
let step_mv = 0
let up_mv = 0
let down_mv = 0
let range_mv = 0
* ofs = 0
op
let ofs_0_mv = 1e3*(v(out) - v(in))
* ofs = -32: 100000
alter vofs5 dc = $&vh
op
let ofs_m32_mv = 1e3*(v(out) - v(in))
* ofs = +31: 011111
alter vofs5 dc = 0
alter vofs4 dc = $&vh
alter vofs3 dc = $&vh
alter vofs2 dc = $&vh
alter vofs1 dc = $&vh
alter vofs0 dc = $&vh
op
let ofs_p31_mv = 1e3*(v(out) - v(in))
let step_mv = (ofs_p31_mv - ofs_m32_mv)/63
let up_mv = ofs_p31_mv - ofs_0_mv
let down_mv = ofs_0_mv - ofs_m32_mv
let range_mv = up_mv
if down_mv < range_mv
  let range_mv = down_mv
end
print ofs_m32_mv ofs_0_mv ofs_p31_mv step_mv range_mv
.endc

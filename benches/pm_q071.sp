Maulden phase margin of the Q = 0.707 stage's op-amp under its real load, least and greatest code
* The biquad_q071 stage under test (signoff supplies it from its configuration's [[cell]]: its
* extracted netlist once drawn) in its place at the end of the cascade (Maulden architecture, "Block
* diagram", revision 4, and "Layout, revision 5"): the 1 kohm source drives the Q = 0.518 stage, which
* drives the Q = 1.932 stage (both schematic), which drives the stage under test, into the filter's 1 pF.
* The bias block feeds the three op-amps.
* The offset DAC, the real cell (cells/ofsdac.spice) at ofs = 0 (its code lines at 0), sits on the stage's
* inverting input port inn, so that its output capacitance is on that net, as in the filter (design
* review H4).  The stage's offset resistor Ro runs from out to inn inside the stage: on the far side of
* the break below, so the probe breaks both feedback paths.
* The loop is broken at the op-amp's output pin (port oa, o3 here), where both feedback paths start
* (out through Ro to the inverting input; out through C1 to a and b, the positive path of a Sallen-Key
* stage): a voltage probe Vp3 (out - o3) and a current probe Ip3 (into out) inject in turn (Middlebrook's
* double injection, as benches/pm_q193.sp does for the Q = 1.932 stage):
*   Tv = -v(o3)/v(out) with the voltage injected, Ti = -iy/ix with the current injected, where
*   iy = -i(Vp3) flows from the op-amp into the break and ix = iy + 1 into the stage's load;
*   T = (Tv Ti - 1) / (Tv + Ti + 2),  pm = 180 + phase(T) where |T| = 1, less the whole turns that the
*   unwrapped phase holds at 1 Hz (ph0, printed: near 0 for a negative-feedback loop).
* ncross, printed beside: how many times |T| crosses 1 over the sweep (1 for a true single crossing; a
* loop left closed through Ro on oa would show no crossing or a false one, design review H4).
* Codes: the least and the greatest of the table (rtl/gen_capcode_table.py): N = 86 (52 kHz, t = -24;
* c = 0 0101 0110) and N = 392 (c8 and c[7:0] = 255 = 1111 1111: every unit, above the table's greatest,
* 391 at 22 kHz, t = +24), the code lines driven at VDD levels as the level shifters do.
* The stages are instantiated by their ports alone (in out oa c8..c0 vbp pd vdd vss, and inn after oa
* for biquad_q071), so the bench serves the schematic and the drawn stages alike.
.param pc8=0 pc7=0 pc6=1 pc5=0 pc4=1 pc3=0 pc2=1 pc1=1 pc0=0
.param av3=0 ai3=0
.include $ROOT/cells/opamp.spice
.include $ROOT/cells/capbank.spice
.include $ROOT/cells/capbank_d.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/ofsdac.spice
.include $ROOT/cells/biquad_q052.spice
.include $ROOT/cells/biquad_q193.spice
Vdd vdd 0 dc {vdd}
Ib 0 ibias dc 10u
Vpd pd 0 dc 0
XB ibias vbp pd vdd 0 bias
Vin src 0 dc 1.0
Rs src in 1k
Vc8 c8 0 dc {pc8*vdd}
Vc7 c7 0 dc {pc7*vdd}
Vc6 c6 0 dc {pc6*vdd}
Vc5 c5 0 dc {pc5*vdd}
Vc4 c4 0 dc {pc4*vdd}
Vc3 c3 0 dc {pc3*vdd}
Vc2 c2 0 dc {pc2*vdd}
Vc1 c1 0 dc {pc1*vdd}
Vc0 c0 0 dc {pc0*vdd}
XS1 in s1 s1 c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pd vdd 0 biquad_q052
XS2 s1 s2 s2 c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pd vdd 0 biquad_q193
XS3 s2 out o3 inn3 c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pd vdd 0 biquad_q071
Vp3 out o3 dc 0 ac {av3}
Ip3 0 out dc 0 ac {ai3}
* the offset DAC on the stage's inverting input at ofs = 0 (its lines at 0), as in the filter
XD inn3 0 0 0 0 0 0 vbp pd vdd 0 ofsdac
Cload out 0 1p
.control
set num_threads=1
let code = 0
while code < 2
  if code = 1
    alterparam pc8 = 1
    alterparam pc7 = 1
    alterparam pc6 = 1
    alterparam pc5 = 1
    alterparam pc4 = 1
    alterparam pc3 = 1
    alterparam pc2 = 1
    alterparam pc1 = 1
    alterparam pc0 = 1
  end
  alterparam av3 = 1
  reset
  ac dec 40 1 100meg
  let tv = -v(o3)/v(out)
  set vplot = $curplot
  alterparam av3 = 0
  alterparam ai3 = 1
  reset
  ac dec 40 1 100meg
  let iy = -i(vp3)
  let ti = -iy/(iy + 1)
  alterparam ai3 = 0
  let tvv = {$vplot}.tv
  let tl = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac ugf when tdb=0
  meas ac phu find tph at=ugf
  let ph0 = tph[0]
  let turns = floor((ph0 + 180)/360)
  let pm_deg = 180 + phu - 360*turns
  let above = tdb gt 0
  let npts = length(above)
  let ncross = 0
  let k = 1
  while k < npts
    let ncross = ncross + (above[k] ne above[k-1])
    let k = k + 1
  end
  print ph0 pm_deg ncross
  let code = code + 1
end
.endc

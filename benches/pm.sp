Maulden phase margin: each op-amp in its biquad with its real load, least and greatest code
* The filter core (bias and the three stages in the top's order, 0.518 -> 1.932 -> 0.707, the last into
* 1 pF), fed through 1 kohm, so each op-amp drives its real load: the Q = 0.518 stage's and the
* Q = 1.932 stage's the next stage's R1 and their own C1 banks, the Q = 0.707 stage's the ADC's 1 pF.  Each stage's
* loop is broken at its op-amp's output pin (port oa, o<k> here), where both feedback paths start
* (out to the inverting input; out through C1 to a and b, the positive path of a Sallen-Key stage):
* a voltage probe Vp (stage output - o<k>) and a current probe Ip (into the stage output) inject in
* turn (Middlebrook's double injection, exact whatever the impedances on both sides):
*   Tv = -v(o<k>)/v(stage output) with the voltage injected, Ti = -iy/ix with the current injected,
*   where iy = -i(Vp) flows from the op-amp into the break and ix = iy + 1 into the stage's load;
*   T = (Tv Ti - 1) / (Tv + Ti + 2),  pm = 180 + phase(T) where |T| = 1, less the whole turns that
*   the unwrapped phase holds at 1 Hz (ph0, printed: near 0 for a negative-feedback loop).
* Codes: the least and the greatest of the table (rtl/gen_capcode_table.py): N = 86 (52 kHz, t = -24;
* c = 0 0101 0110) and N = 392 (c8 and c[7:0] = 255 = 1111 1111: every unit, above the table's greatest,
* 391 at 22 kHz, t = +24), the capacitor code lines driven at VDD levels as the level shifters do.
.param pc8=0 pc7=0 pc6=1 pc5=0 pc4=1 pc3=0 pc2=1 pc1=1 pc0=0
.param av1=0 ai1=0 av2=0 ai2=0 av3=0 ai3=0
* the three stages: listed, drawn cells (their extracted netlists come with the models)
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
XS1 in s1 o1 c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pd vdd 0 biquad_q052
Vp1 s1 o1 dc 0 ac {av1}
Ip1 0 s1 dc 0 ac {ai1}
XS2 s1 s2 o2 c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pd vdd 0 biquad_q193
Vp2 s2 o2 dc 0 ac {av2}
Ip2 0 s2 dc 0 ac {ai2}
XS3 s2 out o3 inn3 c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pd vdd 0 biquad_q071
* the offset DAC on the last stage's inverting input at ofs = 0 (its lines at 0), as in the filter
XD inn3 0 0 0 0 0 0 vbp pd vdd 0 ofsdac
Vp3 out o3 dc 0 ac {av3}
Ip3 0 out dc 0 ac {ai3}
Cload out 0 1p
.control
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
  * stage 1
  alterparam av1 = 1
  reset
  ac dec 40 1 100meg
  let tv = -v(o1)/v(s1)
  set vplot = $curplot
  alterparam av1 = 0
  alterparam ai1 = 1
  reset
  ac dec 40 1 100meg
  let iy = -i(vp1)
  let ti = -iy/(iy + 1)
  alterparam ai1 = 0
  let tvv = {$vplot}.tv
  let tl = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac ugf when tdb=0
  meas ac phu find tph at=ugf
  let ph0 = tph[0]
  let turns = floor((ph0 + 180)/360)
  let pm_deg = 180 + phu - 360*turns
  print ph0 pm_deg
  * stage 2
  alterparam av2 = 1
  reset
  ac dec 40 1 100meg
  let tv = -v(o2)/v(s2)
  set vplot = $curplot
  alterparam av2 = 0
  alterparam ai2 = 1
  reset
  ac dec 40 1 100meg
  let iy = -i(vp2)
  let ti = -iy/(iy + 1)
  alterparam ai2 = 0
  let tvv = {$vplot}.tv
  let tl = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac ugf when tdb=0
  meas ac phu find tph at=ugf
  let ph0 = tph[0]
  let turns = floor((ph0 + 180)/360)
  let pm_deg = 180 + phu - 360*turns
  print ph0 pm_deg
  * stage 3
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
  print ph0 pm_deg
  let code = code + 1
end
.endc

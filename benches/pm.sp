Maulden phase margin: each op-amp in its biquad with its real load, least and greatest code
* The filter core (bias and the three stages, the last into 1 pF), fed through 1 kohm.  Each stage's
* follower loop is broken at its op-amp's inverting input (port fb): a voltage probe Vp (fb - out) and
* a current probe Ip (into fb) inject in turn (Middlebrook's double injection):
*   Tv = -v(out)/v(fb) with the voltage injected, Ti = -iy/ix with the current injected, where
*   iy = -i(Vp) flows from the op-amp output into the break and ix = iy + 1 into the op-amp input;
*   T = (Tv Ti - 1) / (Tv + Ti + 2),  pm = 180 + phase(T) where |T| = 1.
* Codes: N = 99 (52 kHz, t = -24; c = 0 0110 0011) and N = 392 (22 kHz, t = +24; c8 and c[7:0] = 255),
* the capacitor code lines driven at VDD levels as the level shifters do.
.param pc8=0 pc7=0 pc6=1 pc5=1 pc4=0 pc3=0 pc2=0 pc1=1 pc0=1
.param av1=0 ai1=0 av2=0 ai2=0 av3=0 ai3=0
.include $ROOT/cells/biquad_q052.spice
.include $ROOT/cells/biquad_q071.spice
.include $ROOT/cells/biquad_q193.spice
Vdd vdd 0 dc {vdd}
Ib vdd ibias dc 10u
XB ibias vbp vdd 0 bias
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
XS1 in s1 f1 c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp vdd 0 biquad_q052
Vp1 f1 s1 dc 0 ac {av1}
Ip1 0 f1 dc 0 ac {ai1}
XS2 s1 s2 f2 c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp vdd 0 biquad_q071
Vp2 f2 s2 dc 0 ac {av2}
Ip2 0 f2 dc 0 ac {ai2}
XS3 s2 out f3 c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp vdd 0 biquad_q193
Vp3 f3 out dc 0 ac {av3}
Ip3 0 f3 dc 0 ac {ai3}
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
  ac dec 50 1k 100meg
  let tv = -v(s1)/v(f1)
  alterparam av1 = 0
  alterparam ai1 = 1
  reset
  ac dec 50 1k 100meg
  let iy = -i(vp1)
  let ti = -iy/(iy + 1)
  alterparam ai1 = 0
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac ugf when tdb=0
  meas ac phu find tph at=ugf
  let pm_deg = 180 + phu
  print pm_deg
  * stage 2
  alterparam av2 = 1
  reset
  ac dec 50 1k 100meg
  let tv = -v(s2)/v(f2)
  alterparam av2 = 0
  alterparam ai2 = 1
  reset
  ac dec 50 1k 100meg
  let iy = -i(vp2)
  let ti = -iy/(iy + 1)
  alterparam ai2 = 0
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac ugf when tdb=0
  meas ac phu find tph at=ugf
  let pm_deg = 180 + phu
  print pm_deg
  * stage 3
  alterparam av3 = 1
  reset
  ac dec 50 1k 100meg
  let tv = -v(out)/v(f3)
  alterparam av3 = 0
  alterparam ai3 = 1
  reset
  ac dec 50 1k 100meg
  let iy = -i(vp3)
  let ti = -iy/(iy + 1)
  alterparam ai3 = 0
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac ugf when tdb=0
  meas ac phu find tph at=ugf
  let pm_deg = 180 + phu
  print pm_deg
  let code = code + 1
end
.endc

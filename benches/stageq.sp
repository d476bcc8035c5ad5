Maulden stage Q: f0 and Q of each biquad in the filter core at N = 96, 128 and 392
* The filter core (bias and the three stages in the top's order, 0.518 -> 1.932 -> 0.707, the last into
* 1 pF), fed through 1 kohm, with the
* capacitor code lines at VDD levels as the level shifters drive them.  For each stage k the ratio
* h = v(stage out)/v(stage in) is a second-order low-pass: where its phase is -90 degrees the frequency
* is f0 and |h| is Q (exact for an ideal stage; the op-amp's own phase moves it slightly).  Printed as
* f0_s<k>_n<N> (Hz) and q_s<k>_n<N> for stage k in the cascade, with the Butterworth targets 0.5176,
* 1.9319, 0.7071 in that order.  f0_spread_pct: the spread of the three stages' f0 at one code,
* (highest - lowest) / mean, printed at N = 96, 128 and 392, each judged (row stage_f0_spread; Maulden architecture, "Fixed
* units": a 1% f0 offset of one stage costs about 0.1 dB of shape).
* Used to centre each stage's capacitor ratio (cells/gen_biquads.py, QFIX), to size each stage's
* always-selected units (FIXED) and to show how far each Q and f0 move with the code.
* N = 96 (52 kHz, t = -24: c = 0 0110 0000), the table's least count.
.param pc8=0 pc7=0 pc6=1 pc5=1 pc4=0 pc3=0 pc2=0 pc1=0 pc0=0
.include $ROOT/cells/biquad_q052.spice
.include $ROOT/cells/biquad_q071.spice
Vdd vdd 0 dc {vdd}
Ib 0 ibias dc 10u
Vpd pd 0 dc 0
XB ibias vbp pd vdd 0 bias
Vin src 0 dc 1.0 ac 1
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
XS3 s2 out out inn3 c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pd vdd 0 biquad_q071
* the offset DAC on the last stage's inverting input at ofs = 0 (its lines at 0), as in the filter
XD inn3 0 0 0 0 0 0 vbp pd vdd 0 ofsdac
Cload out 0 1p
.control
let vhigh = @vdd[dc]
let code = 0
while code < 3
  if code = 1
*   N = 128: c7 alone
    alter vc7 dc = $&vhigh
    alter vc6 dc = 0
    alter vc5 dc = 0
    alter vc1 dc = 0
    alter vc0 dc = 0
  end
  if code = 2
*   N = 392: c8 and c[7:0] = 255
    alter vc8 dc = $&vhigh
    alter vc6 dc = $&vhigh
    alter vc5 dc = $&vhigh
    alter vc4 dc = $&vhigh
    alter vc3 dc = $&vhigh
    alter vc2 dc = $&vhigh
    alter vc1 dc = $&vhigh
    alter vc0 dc = $&vhigh
  end
  ac dec 400 5k 200k
  let h1 = v(s1)/v(in)
  let h2 = v(s2)/v(s1)
  let h3 = v(out)/v(s2)
  let p1 = 180/pi*cph(h1)
  let p2 = 180/pi*cph(h2)
  let p3 = 180/pi*cph(h3)
  let m1 = mag(h1)
  let m2 = mag(h2)
  let m3 = mag(h3)
  meas ac f1 when p1=-90
  meas ac q1 find m1 when p1=-90
  meas ac f2 when p2=-90
  meas ac q2 find m2 when p2=-90
  meas ac f3 when p3=-90
  meas ac q3 find m3 when p3=-90
  let fhi = f1
  let flo = f1
  if f2 > fhi
    let fhi = f2
  end
  if f3 > fhi
    let fhi = f3
  end
  if f2 < flo
    let flo = f2
  end
  if f3 < flo
    let flo = f3
  end
  let f0_spread_pct = 300*(fhi - flo)/(f1 + f2 + f3)
  print f0_spread_pct
  if code = 0
    let f0_s1_n96 = f1
    let q_s1_n96 = q1
    let f0_s2_n96 = f2
    let q_s2_n96 = q2
    let f0_s3_n96 = f3
    let q_s3_n96 = q3
    print f0_s1_n96 q_s1_n96 f0_s2_n96 q_s2_n96 f0_s3_n96 q_s3_n96
  end
  if code = 1
    let f0_s1_n128 = f1
    let q_s1_n128 = q1
    let f0_s2_n128 = f2
    let q_s2_n128 = q2
    let f0_s3_n128 = f3
    let q_s3_n128 = q3
    print f0_s1_n128 q_s1_n128 f0_s2_n128 q_s2_n128 f0_s3_n128 q_s3_n128
  end
  if code = 2
    let f0_s1_n392 = f1
    let q_s1_n392 = q1
    let f0_s2_n392 = f2
    let q_s2_n392 = q2
    let f0_s3_n392 = f3
    let q_s3_n392 = q3
    print f0_s1_n392 q_s1_n392 f0_s2_n392 q_s2_n392 f0_s3_n392 q_s3_n392
  end
  let code = code + 1
end
.endc

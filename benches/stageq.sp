Maulden stage Q: f0 and Q of each biquad in the filter core at N = 86, 127, 128, 255, 256 and 391
* The filter core (bias and the three stages in the top's order, 0.518 -> 1.932 -> 0.707, the last into
* 1 pF), fed through 1 kohm, with the
* capacitor code lines at VDD levels as the level shifters drive them.  For each stage k the ratio
* h = v(stage out)/v(stage in) is a second-order low-pass: where its phase is -90 degrees the frequency
* is f0 and |h| is Q (exact for an ideal stage; the op-amp's own phase moves it slightly).  Printed as
* f0_s<k>_n<N> (Hz) and q_s<k>_n<N> for stage k in the cascade, with the Butterworth targets 0.5176,
* 1.9319, 0.7071 in that order.  f0_spread_pct: the spread of the three stages' f0 at one code,
* (highest - lowest) / mean, printed at each code, each judged (row stage_f0_spread; Maulden architecture,
* "Fixed units": a 1% f0 offset of one stage costs about 0.1 dB of shape).
* Codes (design review H2): the table's least N = 86 (c = 0 0101 0110, seven selected/parked neighbour
* pairs), 127 and 128 (c[6:0] all selected, then group 7 alone), 255 and 256 (c[7:0] all selected, then
* c8 with c[7:0] = 119), and the table's greatest, 391 (c8 with c[7:0] = 254).  For N <= 255,
* c[7:0] = N; above, c8 = 1 and c[7:0] = N - 137 (Maulden architecture, "The code").
* Used to centre each stage's capacitor ratio (cells/gen_biquads.py, QFIX), to size each stage's
* always-selected units (FIXED) and to show how far each Q and f0 move with the code.
.param pc8=0 pc7=0 pc6=1 pc5=1 pc4=0 pc3=0 pc2=0 pc1=0 pc0=0
* the three stages: listed, drawn cells (their extracted netlists come with the models)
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
set num_threads=1
let vhigh = @vdd[dc]
compose codes values 86 127 128 255 256 391
let i = 0
while i < length(codes)
  let n = codes[i]
  set nn = "$&n"
* the code's group selects: c8, and c[7:0] = N, or N - 137 above 255
  let w = n
  alter vc8 dc = 0
  if n > 255
    let w = n - 137
    alter vc8 dc = $&vhigh
  end
  let k = 0
  while k < 8
    let bit = floor(w/2^k) - 2*floor(w/2^(k + 1))
    let vb = bit*vhigh
    set kk = "$&k"
    alter vc$kk dc = $&vb
    let k = k + 1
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
  echo "n = $nn"
  echo "f0_spread_pct = $&f0_spread_pct"
  echo "f0_s1_n$nn = $&f1"
  echo "q_s1_n$nn = $&q1"
  echo "f0_s2_n$nn = $&f2"
  echo "q_s2_n$nn = $&q2"
  echo "f0_s3_n$nn = $&f3"
  echo "q_s3_n$nn = $&q3"
  let i = i + 1
end
.endc

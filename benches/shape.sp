Maulden response shape: deviation from the ideal sixth-order Butterworth up to fc (row shape_dev)
* Every band code at both trim ends, t = -24 and t = +24 (N = 99 .. 392), so that a Q that moves with
* the code shows.  For each: g(f) = gain relative to 1 kHz, fc where g = -3 dB, and
*   dev_db = max over 1 kHz <= f <= fc of | g(f) + 10 log10(1 + (f/fc)^12) |,
* the ideal Butterworth magnitude taken at the measured fc.  Printed once per code (each judged).
* The AC analysis finds its own operating point: a separate op before it cost about 8 s a code and
* changed no figure (the eight fcm and dev_db equal to ten digits, shape bench at tt, the tree of commit
* 39657df; design review H3).  Ending the sweep at 150 kHz instead moved ngspice's grid and dev_db by up
* to 0.6 mdB for 8 s, so the grid stays.
.param vdd_ac=0 pb1=0 pb0=0 pt5=1 pt4=0 pt3=1 pt2=0 pt1=0 pt0=0 ppd=0 po5=0 po4=0 po3=0 po2=0 po1=0 po0=0
.include $ROOT/benches/fixture_ip.spice
Vin src 0 dc 1.0 ac 1
.control
let code = 0
while code < 8
  let band = floor(code/2)
  let hi = code - 2*band
  if band = 0
    alterparam pb1 = 0
    alterparam pb0 = 0
  end
  if band = 1
    alterparam pb1 = 0
    alterparam pb0 = 1
  end
  if band = 2
    alterparam pb1 = 1
    alterparam pb0 = 0
  end
  if band = 3
    alterparam pb1 = 1
    alterparam pb0 = 1
  end
  if hi = 0
*   t = -24 = 101000
    alterparam pt5 = 1
    alterparam pt4 = 0
    alterparam pt3 = 1
  else
*   t = +24 = 011000
    alterparam pt5 = 0
    alterparam pt4 = 1
    alterparam pt3 = 1
  end
  reset
  ac dec 200 1k 300k
  let g = db(v(out))
  meas ac g1k find g at=1k
  let gr = g - g1k
  meas ac fcm when gr=-3 fall=1
  let dev = abs(gr + 10*log10(1 + (frequency/fcm)^12))
  meas ac dev_db max dev from=1k to=fcm
  print fcm dev_db
  let code = code + 1
end
.endc

Maulden THD: a 2 kHz, 1.0 Vpp tone through the whole IP at each band code (row thd, at 3.0 V)
* The source is a 2 kHz sine of 0.5 V amplitude about 1.0 V behind 1 kohm, starting at its zero
* crossing.  The slowest poles (Q = 1.93 stage, 22 kHz band) decay with a time constant of 28 us, so
* by 0.3 ms the start has died away by e^-10; the 2 periods from 0.3 ms to 1.3 ms are written on a
* uniform 1 us grid (500 points a period) to thd_b<band>.txt, and benches/thd_post.py takes their
* spectrum (bins at exact harmonics of 2 kHz).  Band codes 0..3, t = 0.
* Settling shown (22 kHz band, tt, 3.0 V, the tree of commit 39657df, one 2.5 ms record on the 1 us
* grid, 2 periods from each start): -78.30 dBc from 0.1 ms, -79.90 from 0.15 ms, -79.930 from 0.25 ms,
* -79.938 from 0.3 ms, -79.936 from 0.5 ms, -79.941 from 1.0 ms: from 0.3 ms on, the figure holds within
* 0.005 dB (design review H3: a settled window no longer than the settling shown).
* The integrator's step is held at or below 2 us (250 points a period; its own error control takes it
* finer where the waveform asks), and the record is interpolated onto the 1 us grid: at tt, 3.0 V, the
* four bands read -86.247..-81.458 dBc against -86.256..-81.473 with the step held at 1 us (0.015 dB
* at most), for 190 s of CPU against 277 s (design review K5; the tree of commit b911527).
.param vdd_ac=0 pb1=0 pb0=0 pt5=0 pt4=0 pt3=0 pt2=0 pt1=0 pt0=0 ppd=0 po5=0 po4=0 po3=0 po2=0 po1=0 po0=0
.include $ROOT/benches/fixture_ip.spice
Vin src 0 dc 1.0 sin(1.0 0.5 2k)
.control
let band = 0
while band < 4
  if band = 1
    alterparam pb0 = 1
  end
  if band = 2
    alterparam pb1 = 1
    alterparam pb0 = 0
  end
  if band = 3
    alterparam pb0 = 1
  end
  reset
  tran 1u 1.3m 0.3m 2u
  linearize v(out)
  let vo = v(out)
  set fname = thd_b{$&band}.txt
  wrdata $fname vo
  let band = band + 1
end
.endc

Maulden start-up: the whole IP powered up in three orders (row startup, design-review R5)
* 1. VDD first (0-10 us), VDDD at 50 us;  2. VDDD first, VDD at 50 us;  3. VDD first, VDDD absent
* until 150 us.  The input sits at 1.0 V throughout (through 1 kohm), the bias rises with VDD.
* settle_us: from the start of the last supply's ramp to the time the output last leaves +-10 mV of
* its final value (the value at the end of the run); 0 where the output last left that band before
* the last supply came (the late supply moved it by less than 10 mV).  Band 00 (reset state), t = 0.
* Each transient's step is held at or below 0.1 us: with the integrator free to grow it, case 3 at
* ss_cold stopped with "timestep too small" at 153.9 us, 3.9 us into the VDDD ramp (design notes).
.param vdd_ac=0 pb1=0 pb0=0 pt5=0 pt4=0 pt3=0 pt2=0 pt1=0 pt0=0
.include $ROOT/benches/fixture_ip.spice
Vin src 0 dc 1.0
.control
* 1. VDD first
alterparam up = 1
alterparam tvdd = 0
alterparam tvddd = 50u
reset
tran 0.2u 400u 0 0.1u
meas tran vfin find v(out) at=400u
let e = abs(v(out) - vfin)
meas tran tlast when e=0.01 cross=last
let settle_us = 1e6*(tlast - 50u)
if settle_us < 0
  let settle_us = 0
end
print settle_us
* 2. VDDD first
alterparam tvdd = 50u
alterparam tvddd = 0
reset
tran 0.2u 400u 0 0.1u
meas tran vfin find v(out) at=400u
let e = abs(v(out) - vfin)
meas tran tlast when e=0.01 cross=last
let settle_us = 1e6*(tlast - 50u)
if settle_us < 0
  let settle_us = 0
end
print settle_us
* 3. VDDD absent, then late
alterparam tvdd = 0
alterparam tvddd = 150u
reset
tran 0.2u 500u 0 0.1u
meas tran vfin find v(out) at=500u
let e = abs(v(out) - vfin)
meas tran tlast when e=0.01 cross=last
let settle_us = 1e6*(tlast - 150u)
if settle_us < 0
  let settle_us = 0
end
print settle_us
.endc

Maulden output offset, untrimmed: one mismatch sample of the whole IP (stretch row offset)
* vos_mv = v(out) - v(in) at the operating point, in mV; the sign-off run draws 30 fixed-seed samples.
* Band 00 (reset state), t = 0: the code does not move the DC path (no DC current in R1, R2).
.param vdd_ac=0 pb1=0 pb0=0 pt5=0 pt4=0 pt3=0 pt2=0 pt1=0 pt0=0 ppd=0 po5=0 po4=0 po3=0 po2=0 po1=0 po0=0
.include $ROOT/benches/fixture_ip.spice
Vin src 0 dc 1.0
.control
op
let vos_mv = 1000*(v(out) - v(in))
print vos_mv
.endc

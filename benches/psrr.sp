Maulden supply rejection: AC on VDD, the input at AC ground, output at 10 kHz (stretch row psrr)
* Band 11 (52 kHz, the widest passband), t = 0.  psrr_db = -20 log10 |v(out) / v(vdd)| at 10 kHz.
.param vdd_ac=1 pb1=1 pb0=1 pt5=0 pt4=0 pt3=0 pt2=0 pt1=0 pt0=0 ppd=0 po5=0 po4=0 po3=0 po2=0 po1=0 po0=0
.include $ROOT/benches/fixture_ip.spice
Vin src 0 dc 1.0 ac 0
.control
ac lin 1 10k 10k
let psrr_db = -db(v(out))
print psrr_db
.endc

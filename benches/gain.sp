Maulden gain bench: passband gain at 1 kHz of the whole IP at each band code (t = 0)
* Row gain_1k: 0 +- 0.1 dB at every band code.  One AC point at 1 kHz for each band code; the band
* pins are moved with alter (the AC analysis finds its own operating point each time).
.param vdd_ac=0 pb1=0 pb0=0 pt5=0 pt4=0 pt3=0 pt2=0 pt1=0 pt0=0 ppd=0 po5=0 po4=0 po3=0 po2=0 po1=0 po0=0
.include $ROOT/benches/fixture_ip.spice
Vin src 0 dc 1.0 ac 1
.control
let vlogic = @vddd[dc]
* band 00 = 22 kHz (the parameters above)
ac lin 1 1k 1k
let g1k_db = db(v(out))
print g1k_db
* band 01 = 32 kHz
alter vband0 dc = $&vlogic
ac lin 1 1k 1k
let g1k_db = db(v(out))
print g1k_db
* band 10 = 42 kHz
alter vband1 dc = $&vlogic
alter vband0 dc = 0
ac lin 1 1k 1k
let g1k_db = db(v(out))
print g1k_db
* band 11 = 52 kHz
alter vband0 dc = $&vlogic
ac lin 1 1k 1k
let g1k_db = db(v(out))
print g1k_db
.endc

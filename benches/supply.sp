Maulden supply current: VDD current of the whole IP from a transient (row supply_current)
* The operating point of latches is not trusted (a failed one turns silently into a transient
* one): the current is the mean over 10-20 us of a transient that starts from it, with the input
* moving (a 1 kHz, 0.2 V sine) so the op-amps work.  Band 00 (reset state), t = 0.
.param vdd_ac=0 pb1=0 pb0=0 pt5=0 pt4=0 pt3=0 pt2=0 pt1=0 pt0=0 ppd=0 po5=0 po4=0 po3=0 po2=0 po1=0 po0=0
.include $ROOT/benches/fixture_ip.spice
Vin src 0 dc 1.0 sin(1.0 0.1 1k)
.control
tran 0.1u 20u
meas tran iddmean avg i(vdd) from=10u to=20u
meas tran idddmean avg i(vddd) from=10u to=20u
let idd_ua = -1e6*iddmean
let iddd_ua = -1e6*idddmean
print idd_ua iddd_ua
.endc

* Bench fixture of the whole IP (cells/maulden.spice): supplies, the 10 uA bias, the 1 kohm source
* resistance, the ADC's 1 pF, and the band and trim pins at VDDD logic levels.
* The including deck defines: the source `Vin src 0 ...` (its real waveform), vdd_ac (the AC on VDD,
* 0 but for supply rejection), and the pin levels as
* parameters pb1 pb0 (band[1:0]), pt5..pt0 (trim[5:0], two's complement), ppd (pd) and po5..po0 (ofs[5:0],
* two's complement), each 0 or 1.  A deck may also pulse pd: with pdp = 1 (by .param or alterparam) pd
* rises at tpd and falls at twk, each edge 10 ns.
* vdd and vddd are the corner's (supplied with the models).
* The three biquads are not included here: they are drawn, listed cells of the sign-off configuration,
* which supplies their extracted netlists (design review D2; the command benches refuse a deck that
* defines a subcircuit twice).
.include ../cells/maulden.spice
* Supplies and bias are constant unless a power-up bench sets up = 1 (by alterparam): then VDD and the
* bias current rise in 10 us from tvdd, and VDDD in 10 us from tvddd (a late or absent VDDD).
.param up=0 tvdd=0 tvddd=0
Vdd vdd 0 dc {vdd} ac {vdd_ac} pwl(0 {vdd*(1-up)} {tvdd+1n} {vdd*(1-up)} {tvdd+10u} {vdd})
Vddd vddd 0 dc {vddd} pwl(0 {vddd*(1-up)} {tvddd+1n} {vddd*(1-up)} {tvddd+10u} {vddd})
* the bench's bias: 10 uA into the NMOS diode at ibias, from the host's supply, a source of its own
* (Vhost), so that i(vdd) is the IP's own current at its vdd pin, without the host's 10 uA (design
* review H5); it rises with VDD in a power-up bench
.param pdp=0 tpd=20u twk=120u
Vhost vhost 0 dc {vdd}
Ib vhost ibias dc 10u pwl(0 {10u*(1-up)} {tvdd+1n} {10u*(1-up)} {tvdd+10u} 10u)
Rs src in 1k
Cload out 0 1p
Vband1 band1 0 dc {pb1*vddd}
Vband0 band0 0 dc {pb0*vddd}
Vtrim5 trim5 0 dc {pt5*vddd}
Vtrim4 trim4 0 dc {pt4*vddd}
Vtrim3 trim3 0 dc {pt3*vddd}
Vtrim2 trim2 0 dc {pt2*vddd}
Vtrim1 trim1 0 dc {pt1*vddd}
Vtrim0 trim0 0 dc {pt0*vddd}
Vpd pd 0 dc {ppd*vddd} pwl(0 {ppd*vddd} {tpd} {ppd*vddd} {tpd+10n} {max(ppd,pdp)*vddd} {twk} {max(ppd,pdp)*vddd} {twk+10n} {ppd*vddd})
Vofs5 ofs5 0 dc {po5*vddd}
Vofs4 ofs4 0 dc {po4*vddd}
Vofs3 ofs3 0 dc {po3*vddd}
Vofs2 ofs2 0 dc {po2*vddd}
Vofs1 ofs1 0 dc {po1*vddd}
Vofs0 ofs0 0 dc {po0*vddd}
Xdut in out ibias band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 pd ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 vdd vddd 0 maulden

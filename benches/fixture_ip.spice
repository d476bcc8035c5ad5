* Bench fixture of the whole IP (cells/maulden.spice): supplies, the 10 uA bias, the 1 kohm source
* resistance, the ADC's 1 pF, and the band and trim pins at VDDD logic levels.
* The including deck defines: the source `Vin src 0 ...` (its real waveform), vdd_ac (the AC on VDD,
* 0 but for supply rejection), and the pin levels as
* parameters pb1 pb0 (band[1:0]) and pt5..pt0 (trim[5:0], two's complement), each 0 or 1.
* vdd and vddd are the corner's (supplied with the models).
* The drawn Q = 1.932 biquad is not included here: it is a listed cell of the sign-off configuration,
* which supplies its extracted netlist (design review D2; the command benches refuse a deck that
* defines a subcircuit twice).
.include ../cells/biquad_q052.spice
.include ../cells/biquad_q071.spice
.include ../cells/maulden.spice
* Supplies and bias are constant unless a power-up bench sets up = 1 (by alterparam): then VDD and the
* bias current rise in 10 us from tvdd, and VDDD in 10 us from tvddd (a late or absent VDDD).
.param up=0 tvdd=0 tvddd=0
Vdd vdd 0 dc {vdd} ac {vdd_ac} pwl(0 {vdd*(1-up)} {tvdd+1n} {vdd*(1-up)} {tvdd+10u} {vdd})
Vddd vddd 0 dc {vddd} pwl(0 {vddd*(1-up)} {tvddd+1n} {vddd*(1-up)} {tvddd+10u} {vddd})
* the bench's bias: 10 uA from VDD into the NMOS diode at ibias
Ib vdd ibias dc 10u pwl(0 {10u*(1-up)} {tvdd+1n} {10u*(1-up)} {tvdd+10u} 10u)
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
Xdut in out ibias band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 vdd vddd 0 maulden

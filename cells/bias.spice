* bias: plain mirror tree from the bench's 10 uA to vbp for the three op-amps (architecture.md, bias).
* Ports: ibias vbp vdd vss.  ibias takes the 10 uA into an NMOS diode (about 0.8 V); an NMOS mirror
* pulls the same 10 uA out of the PMOS diode whose gate is vbp.  No start-up circuit: fed from outside.
* From VDD: 10 uA (the PMOS diode branch) plus nothing else.
.subckt bias ibias vbp vdd vss
* input diode: W/L = 5 as the op-amps' NMOS mirror, L = 2 um for matching to MN2
XMN1 ibias ibias vss vss sg13_hv_nmos w=10u l=2u ng=2
* 1:1 mirror into the PMOS diode
XMN2 vbp ibias vss vss sg13_hv_nmos w=10u l=2u ng=2
* PMOS diode: the op-amps' unit (W = 10 um, L = 2 um), so each op-amp source is a whole number of units
XMP1 vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=2
* decoupling from vbp to vdd, 35 x 35 um cap_cmim (1.8 pF): with the diode's 1/gm (about 10 kohm) it
* makes a 9 MHz pole that keeps one op-amp's tail signal out of the others' (MINUS, the bottom plate, on vdd)
XCd vbp vdd cap_cmim w=35u l=35u
.ends bias

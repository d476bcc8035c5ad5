* bias: plain mirror tree from the bench's 10 uA to vbp for the three op-amps (architecture.md, bias),
* with power-down (Maulden architecture, "Modes"; design review F5).
* Ports: ibias vbp pd vdd vss.  ibias takes the 10 uA into an NMOS diode (about 0.8 V); an NMOS mirror
* (gate vbn, joined to the diode through a pass switch) pulls the same 10 uA out of the PMOS diode whose
* gate is vbp, the line of every PMOS source of the IP (the op-amps and the offset DAC, cells/ofsdac.spice).
* pd (VDD levels, 1 = power-down): the input diode keeps absorbing the host's 10 uA at about 0.8 V, so
* ibias does not move and wake-up needs no re-settling of the host's node; every mirror gate fed from
* it (vbn) is cut from the diode and pulled to vss, so the NMOS mirror does not go on sinking 10 uA from
* VDD through the pulled-up vbp (F5); and vbp goes to VDD, so every PMOS source of the IP is off.
* No start-up circuit: fed from outside.  From VDD: 10 uA (the PMOS diode branch) plus nothing else.
.subckt bias ibias vbp pd vdd vss
* input diode: W/L = 5 as the op-amps' NMOS mirror, L = 2 um for matching to MN2; on in power-down too
XMN1 ibias ibias vss vss sg13_hv_nmos w=10u l=2u ng=2
* pdb = NOT pd, a VDD inverter (minimum hv devices: it drives two small gates)
XMPI pdb pd vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XMNI pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* pass switch from the diode to the mirror gate: carries no DC current; with its gate at VDD and its
* channel at 0.8 V it has a few kohm, which with MN2's gate (about 0.2 pF) is a pole far above anything
* the mirror passes
XMS vbn pdb ibias vss sg13_hv_nmos w=1u l=0.45u ng=1
* vbn to vss in power-down: the NMOS mirror off
XMSd vbn pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* 1:1 mirror into the PMOS diode
XMN2 vbp vbn vss vss sg13_hv_nmos w=10u l=2u ng=2
* PMOS diode: the op-amps' unit (W = 10 um, L = 2 um), so each op-amp source is a whole number of units
XMP1 vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=2
* vbp to VDD in power-down (gate pdb): every PMOS source off; minimum size, it carries only leakage
XMPu vbp pdb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
* decoupling from vbp to vdd, 35 x 35 um cap_cmim (1.8 pF): with the diode's 1/gm (about 10 kohm) it
* makes a 9 MHz pole that keeps one op-amp's tail signal out of the others' (MINUS, the bottom plate, on vdd)
XCd vbp vdd cap_cmim w=35u l=35u
.ends bias

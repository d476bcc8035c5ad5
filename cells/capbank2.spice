* capbank2: switched binary capacitor bank switched at its bottom plates, for the C2 banks (com = vss) of
* the two schematic stages.  392 cap_cmim units in nine groups of 1, 2, 4 ... 128 and 137 units, each with
* its estimated plate capacitors (capbank2_unit, as capbank's unit).
* Ports: hot com c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss, as capbank: hot = b, com = vss.
* The units' top plates (PLUS) sit on hot always; a selected group's bottom plates (MINUS) go to com
* through an NMOS whose source is at ground (the whole VDD of gate drive, whatever the signal, and its
* gate's coupling lands on a node that the switch itself holds at ground, not on b, the op-amp's input);
* an idle group's bottom plates go to hot through a minimum transmission gate, so the unit holds no charge
* and its bottom plate never floats (Maulden specification, Circuit).  The idle bottom plates' own
* capacitance to substrate then hangs on b, linear in the idle count: the same as a slightly smaller unit
* and a fixed offset on b, taken up by the stage's fixed units and the code table's N_OFF.
* Why: the top-switched bank's selecting gates, at VDD with their channels on b, were a path of VDD into
* the filter (design notes, "psrr"): psrr 52.9 dB with these two C2 banks against about 51.9 dB with
* capbank there (tt, whole IP, schematic runs, design notes "headroom").  The drawn stage keeps the
* top-switched bank: switched at its bottom plates as drawn, the coupling between neighbouring groups'
* plates moved its Q with the code (design notes, "headroom").
* Parameters: cw, cl (one unit's cap_cmim); kw, wmin, lsw, wpark: the switch sizing (capbank's rule).

* One unit, with the estimated plate capacitors of capbank's unit (cells/capbank.spice gives the
* estimates' sources), and the groups by repetition (no m=): the same as capbank's, under this bank's
* own names, so each listed cell's schematic stands alone.
.subckt capbank2_unit top bot vss cw=16u cl=16u
XC top bot cap_cmim w={cw} l={cl}
* bottom plate (Metal5) to substrate, an estimate: Metal5 encloses the MIM by 0.6 um (rule MIM.c), and
* the kit's Magic extraction table gives Metal5 to substrate 7.136 aF/um2 of area and 27.527 aF/um of
* edge (typical). 16 x 16 um unit: 2.11 + 1.89 = 4.0 fF (1.0% of Cu); 3.85 x 3.85 um: 0.74 fF (3.2%).
XCbp bot vss cparasitic c={7.136e-6*(cw+1.2u)*(cl+1.2u) + 2.7527e-11*2*(cw+cl+2.4u)}
* top plate (TopMetal1) to substrate, an estimate (here on hot at every code): the plate sits over its own Metal5 bottom plate,
* which shields it; what sees substrate is its lead to the group strap, taken as 2 um wide and
* cl/2 + 2 um long at the kit table's TopMetal1 figures, 5.649 aF/um2 and 37.383 aF/um on both edges.
* 16 x 16 um unit: 0.86 fF; 3.85 x 3.85 um: 0.34 fF. It is on hot only while the unit is selected.
XCtp top vss cparasitic c={5.649e-6*2u*(cl/2+2u) + 3.7383e-11*2*(cl/2+2u)}
.ends capbank2_unit

* ---------------------------------------------------------------------------------------------------
* Groups by repetition (no m=): each doubles the one before; g137 = g128 + g8 + g1.
.subckt capbank2_g2 top bot vss cw=16u cl=16u
Xa top bot vss capbank2_unit cw={cw} cl={cl}
Xb top bot vss capbank2_unit cw={cw} cl={cl}
.ends capbank2_g2
.subckt capbank2_g4 top bot vss cw=16u cl=16u
Xa top bot vss capbank2_g2 cw={cw} cl={cl}
Xb top bot vss capbank2_g2 cw={cw} cl={cl}
.ends capbank2_g4
.subckt capbank2_g8 top bot vss cw=16u cl=16u
Xa top bot vss capbank2_g4 cw={cw} cl={cl}
Xb top bot vss capbank2_g4 cw={cw} cl={cl}
.ends capbank2_g8
.subckt capbank2_g16 top bot vss cw=16u cl=16u
Xa top bot vss capbank2_g8 cw={cw} cl={cl}
Xb top bot vss capbank2_g8 cw={cw} cl={cl}
.ends capbank2_g16
.subckt capbank2_g32 top bot vss cw=16u cl=16u
Xa top bot vss capbank2_g16 cw={cw} cl={cl}
Xb top bot vss capbank2_g16 cw={cw} cl={cl}
.ends capbank2_g32
.subckt capbank2_g64 top bot vss cw=16u cl=16u
Xa top bot vss capbank2_g32 cw={cw} cl={cl}
Xb top bot vss capbank2_g32 cw={cw} cl={cl}
.ends capbank2_g64
.subckt capbank2_g128 top bot vss cw=16u cl=16u
Xa top bot vss capbank2_g64 cw={cw} cl={cl}
Xb top bot vss capbank2_g64 cw={cw} cl={cl}
.ends capbank2_g128
.subckt capbank2_g137 top bot vss cw=16u cl=16u
Xa top bot vss capbank2_g128 cw={cw} cl={cl}
Xb top bot vss capbank2_g8 cw={cw} cl={cl}
Xc top bot vss capbank2_unit cw={cw} cl={cl}
.ends capbank2_g137

* A group's switches: VDD inverter c -> cb; selecting NMOS, bottom plates (bot) to com when c = 1;
* parking transmission gate, bottom plates to hot when c = 0.  Bodies: NMOS to vss, PMOS to vdd.
.subckt capbank2_sw hot bot com c vdd vss wn=0.3u wmin=0.3u lsw=0.45u wpark=0.3u
.param ngn = {max(1, ceil(wn/4u - 1e-3))}
* inverter for cb: static load (two gates), minimum devices
XMi_n cb c vss vss sg13_hv_nmos w={wmin} l={lsw} ng=1
XMi_p cb c vdd vdd sg13_hv_pmos w={wmin} l={lsw} ng=1
* selecting NMOS, source at ground: the kw rule's widths hold each group's R*C to a few ns
XMs bot c com vss sg13_hv_nmos w={wn} l={lsw} ng={ngn}
* parking transmission gate, bottom plates to hot: only the idle plates' charging current
XMp_n bot cb hot vss sg13_hv_nmos w={wpark} l={lsw} ng=1
XMp_p bot c hot vdd sg13_hv_pmos w={wpark} l={lsw} ng=1
.ends capbank2_sw

.subckt capbank2 hot com c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss
+ cw=16u cl=16u kw=0.40e6 wmin=0.3u lsw=0.45u wpark=0.3u
* nominal unit capacitance (1.5 fF/um2 of area and 40 aF/um of edge, the kit's cap_cmim typical):
* sizes the switches only, so it does not follow the cap corner
.param cu = {1.5e-3*cw*cl + 8e-11*(cw+cl)}
* units: top plate on hot, bottom plate on the group's node k<g> (capbank2_unit's estimated bottom-plate
* capacitor on k<g>, its top-plate lead's on hot)
Xg0 hot k0 vss capbank2_unit cw={cw} cl={cl}
Xg1 hot k1 vss capbank2_g2 cw={cw} cl={cl}
Xg2 hot k2 vss capbank2_g4 cw={cw} cl={cl}
Xg3 hot k3 vss capbank2_g8 cw={cw} cl={cl}
Xg4 hot k4 vss capbank2_g16 cw={cw} cl={cl}
Xg5 hot k5 vss capbank2_g32 cw={cw} cl={cl}
Xg6 hot k6 vss capbank2_g64 cw={cw} cl={cl}
Xg7 hot k7 vss capbank2_g128 cw={cw} cl={cl}
Xg8 hot k8 vss capbank2_g137 cw={cw} cl={cl}
Xs0 hot k0 com c0 vdd vss capbank2_sw wn={max(wmin, 1e-8*ceil(kw*1*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs1 hot k1 com c1 vdd vss capbank2_sw wn={max(wmin, 1e-8*ceil(kw*2*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs2 hot k2 com c2 vdd vss capbank2_sw wn={max(wmin, 1e-8*ceil(kw*4*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs3 hot k3 com c3 vdd vss capbank2_sw wn={max(wmin, 1e-8*ceil(kw*8*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs4 hot k4 com c4 vdd vss capbank2_sw wn={max(wmin, 1e-8*ceil(kw*16*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs5 hot k5 com c5 vdd vss capbank2_sw wn={max(wmin, 1e-8*ceil(kw*32*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs6 hot k6 com c6 vdd vss capbank2_sw wn={max(wmin, 1e-8*ceil(kw*64*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs7 hot k7 com c7 vdd vss capbank2_sw wn={max(wmin, 1e-8*ceil(kw*128*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs8 hot k8 com c8 vdd vss capbank2_sw wn={max(wmin, 1e-8*ceil(kw*137*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
.ends capbank2

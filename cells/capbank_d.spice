* capbank_d: the drawn switched binary capacitor bank (the drawn stages' banks, as drawn by
* layout/biquad.py).  The same circuit as capbank (cells/capbank.spice): 392 cap_cmim units in
* nine groups of 1, 2, 4 ... 128 and 137 units, each group switched by the shared switch cell
* capbank_sw, but with no estimated plate capacitors: the units are the kit's cap_cmim alone, since the
* extraction of the drawn block brings the real plate and wiring capacitance (design review C5).  Its
* own names (capbank_d, capbank_d_unit, capbank_d_g*) keep it apart from the estimated capbank of the
* two schematic stages, so the flat extracted netlist and the schematic stages never clash.
* Ports: hot com c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss, as capbank.
* Parameters: as capbank (cw, cl: one unit's cap_cmim; kw, wmin, lsw, wpark, xn: the switch sizing).

* One unit: the kit's MIM capacitor, top plate (PLUS) the switched plate, bottom plate (MINUS) on com.
.subckt capbank_d_unit top bot cw=16u cl=16u
XC top bot cap_cmim w={cw} l={cl}
.ends capbank_d_unit

* Groups by repetition (no m=): each doubles the one before; g137 = g128 + g8 + g1.
.subckt capbank_d_g2 top bot cw=16u cl=16u
Xa top bot capbank_d_unit cw={cw} cl={cl}
Xb top bot capbank_d_unit cw={cw} cl={cl}
.ends capbank_d_g2
.subckt capbank_d_g4 top bot cw=16u cl=16u
Xa top bot capbank_d_g2 cw={cw} cl={cl}
Xb top bot capbank_d_g2 cw={cw} cl={cl}
.ends capbank_d_g4
.subckt capbank_d_g8 top bot cw=16u cl=16u
Xa top bot capbank_d_g4 cw={cw} cl={cl}
Xb top bot capbank_d_g4 cw={cw} cl={cl}
.ends capbank_d_g8
.subckt capbank_d_g16 top bot cw=16u cl=16u
Xa top bot capbank_d_g8 cw={cw} cl={cl}
Xb top bot capbank_d_g8 cw={cw} cl={cl}
.ends capbank_d_g16
.subckt capbank_d_g32 top bot cw=16u cl=16u
Xa top bot capbank_d_g16 cw={cw} cl={cl}
Xb top bot capbank_d_g16 cw={cw} cl={cl}
.ends capbank_d_g32
.subckt capbank_d_g64 top bot cw=16u cl=16u
Xa top bot capbank_d_g32 cw={cw} cl={cl}
Xb top bot capbank_d_g32 cw={cw} cl={cl}
.ends capbank_d_g64
.subckt capbank_d_g128 top bot cw=16u cl=16u
Xa top bot capbank_d_g64 cw={cw} cl={cl}
Xb top bot capbank_d_g64 cw={cw} cl={cl}
.ends capbank_d_g128
.subckt capbank_d_g137 top bot cw=16u cl=16u
Xa top bot capbank_d_g128 cw={cw} cl={cl}
Xb top bot capbank_d_g8 cw={cw} cl={cl}
Xc top bot capbank_d_unit cw={cw} cl={cl}
.ends capbank_d_g137

* The bank.  Switches: capbank_sw (cells/capbank.spice), shared with the schematic stages, sized by
* the same rule as capbank (kw um of selecting NMOS per pF of group, not below wmin; the reasons for
* kw, wmin, lsw and wpark are capbank's comments).  The parameter line and the Xs lines below are the
* rule: layout/biquad.py reads them and refuses to draw when they differ from capbank's.
.subckt capbank_d hot com c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss
+ cw=16u cl=16u kw=0.40e6 wmin=0.3u lsw=0.45u wpark=0.3u xn=1
* nominal unit capacitance (1.5 fF/um2 of area and 40 aF/um of edge, the kit's cap_cmim typical):
* sizes the switches only, so it does not follow the cap corner
.param cu = {1.5e-3*cw*cl + 8e-11*(cw+cl)}
Xg0 t0 com capbank_d_unit cw={cw} cl={cl}
Xg1 t1 com capbank_d_g2 cw={cw} cl={cl}
Xg2 t2 com capbank_d_g4 cw={cw} cl={cl}
Xg3 t3 com capbank_d_g8 cw={cw} cl={cl}
Xg4 t4 com capbank_d_g16 cw={cw} cl={cl}
Xg5 t5 com capbank_d_g32 cw={cw} cl={cl}
Xg6 t6 com capbank_d_g64 cw={cw} cl={cl}
Xg7 t7 com capbank_d_g128 cw={cw} cl={cl}
Xg8 t8 com capbank_d_g137 cw={cw} cl={cl}
Xs0 hot t0 com c0 vdd vss capbank_sw wn={xn*max(wmin, 1e-8*ceil(kw*1*cu/1e-8))} wr={max(wmin, 1e-8*ceil(kw*1*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs1 hot t1 com c1 vdd vss capbank_sw wn={xn*max(wmin, 1e-8*ceil(kw*2*cu/1e-8))} wr={max(wmin, 1e-8*ceil(kw*2*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs2 hot t2 com c2 vdd vss capbank_sw wn={xn*max(wmin, 1e-8*ceil(kw*4*cu/1e-8))} wr={max(wmin, 1e-8*ceil(kw*4*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs3 hot t3 com c3 vdd vss capbank_sw wn={xn*max(wmin, 1e-8*ceil(kw*8*cu/1e-8))} wr={max(wmin, 1e-8*ceil(kw*8*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs4 hot t4 com c4 vdd vss capbank_sw wn={xn*max(wmin, 1e-8*ceil(kw*16*cu/1e-8))} wr={max(wmin, 1e-8*ceil(kw*16*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs5 hot t5 com c5 vdd vss capbank_sw wn={xn*max(wmin, 1e-8*ceil(kw*32*cu/1e-8))} wr={max(wmin, 1e-8*ceil(kw*32*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs6 hot t6 com c6 vdd vss capbank_sw wn={xn*max(wmin, 1e-8*ceil(kw*64*cu/1e-8))} wr={max(wmin, 1e-8*ceil(kw*64*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs7 hot t7 com c7 vdd vss capbank_sw wn={xn*max(wmin, 1e-8*ceil(kw*128*cu/1e-8))} wr={max(wmin, 1e-8*ceil(kw*128*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs8 hot t8 com c8 vdd vss capbank_sw wn={xn*max(wmin, 1e-8*ceil(kw*137*cu/1e-8))} wr={max(wmin, 1e-8*ceil(kw*137*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
.ends capbank_d

* capbank2_d: the drawn C2 bank of the Q = 1.932 stage, the middle of the cascade (layout/biquad_q193.py
* draws it), switched at its bottom plates.  392 cap_cmim units in nine groups of 1, 2, 4 ... 128 and 137
* units, as capbank_d, with no estimated plate capacitors (the extraction of the drawn block brings them).
* Ports: hot com c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss, as capbank_d: hot = b, com = vss.
*
* Why not capbank_d (top plates switched onto b): in the order 0.518 -> 1.932 -> 0.707 node b of the middle
* stage swings about 0.39-1.61 V for a 1.0 Vpp input near 0.84 fc (Maulden architecture, "Block diagram",
* revision 4).  A selecting gate with its channel at b has, at the top of that swing and VDD = 3.0 V,
* little gate drive left: its on-resistance, in series with C2 and changing with the signal, set the
* THD at the middle stage's output at -59.4 dBc (tt) and -55.9 dBc (ss, 125 C) for a tone at the stage's
* peak (row headroom_thd, design notes "headroom": a bank with no switches gave -66.4 dBc at tt).  A wider
* NMOS helped (-64.4 dBc at 1.8 um) but its gate, at VDD with its channel on b, took the filter's supply
* rejection from 52 to 46 dB.  Here the units' top plates (PLUS, the small plate capacitance) sit on hot
* always, and a group's bottom plates (MINUS) are switched:
* - selected (c = 1): to com (vss) through an NMOS whose source is at ground, so it has the whole VDD of
*   gate drive whatever the signal, and its channel charge and gate coupling land on a node that the
*   switch itself holds at ground, not on b;
* - unselected (c = 0): to hot through a minimum transmission gate, so the unit holds no charge and its
*   bottom plate never floats (Maulden specification, Circuit).  The unselected bottom plates' own
*   capacitance to substrate then hangs on b: a capacitance linear in the unselected count, (392 - N)
*   times one plate's, which is the same as a slightly smaller unit and a fixed offset on b (taken up by
*   the stage's fixed units and the code table's N_OFF), not a code-dependent error.
* The bank keeps capbank_d's groups and unit (capbank_d_unit, capbank_d_g*), so the flat extracted netlist
* and the two schematic stages never clash; its switch cell is its own (capbank2_d_sw).
* Parameters: cw, cl (one unit's cap_cmim); kw, wmin, lsw, wpark: the switch sizing, as capbank's rule
* (kw um of selecting NMOS per pF of group, not below wmin).

* A group's switches: VDD inverter c -> cb; selecting NMOS, bottom plates (bot) to com when c = 1;
* parking transmission gate, bottom plates to hot when c = 0.  Bodies: NMOS to vss, PMOS to vdd.
.subckt capbank2_d_sw hot bot com c vdd vss wn=0.3u wmin=0.3u lsw=0.45u wpark=0.3u
.param ngn = {max(1, ceil(wn/4u - 1e-3))}
* inverter for cb: static load (two gates), minimum devices
XMi_n cb c vss vss sg13_hv_nmos w={wmin} l={lsw} ng=1
XMi_p cb c vdd vdd sg13_hv_pmos w={wmin} l={lsw} ng=1
* selecting NMOS, bottom plates to com (vss): its gate at VDD and its source at 0 V give it about 3 kohm
* at the minimum width (slow MOS, 125 C), so the kw rule's widths hold each group's R*C to a few ns, and
* no PMOS is needed beside it
XMs bot c com vss sg13_hv_nmos w={wn} l={lsw} ng={ngn}
* parking transmission gate, bottom plates to hot: carries only the charging current of the idle
* bottom plates' own capacitance, so it is minimum size
XMp_n bot cb hot vss sg13_hv_nmos w={wpark} l={lsw} ng=1
XMp_p bot c hot vdd sg13_hv_pmos w={wpark} l={lsw} ng=1
.ends capbank2_d_sw

* The bank: units with their top plates on hot and each group's bottom plates on its own node k0..k8.
.subckt capbank2_d hot com c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss
+ cw=16u cl=16u kw=0.40e6 wmin=0.3u lsw=0.45u wpark=0.3u
* nominal unit capacitance (1.5 fF/um2 of area and 40 aF/um of edge, the kit's cap_cmim typical):
* sizes the switches only, so it does not follow the cap corner
.param cu = {1.5e-3*cw*cl + 8e-11*(cw+cl)}
Xg0 hot k0 capbank_d_unit cw={cw} cl={cl}
Xg1 hot k1 capbank_d_g2 cw={cw} cl={cl}
Xg2 hot k2 capbank_d_g4 cw={cw} cl={cl}
Xg3 hot k3 capbank_d_g8 cw={cw} cl={cl}
Xg4 hot k4 capbank_d_g16 cw={cw} cl={cl}
Xg5 hot k5 capbank_d_g32 cw={cw} cl={cl}
Xg6 hot k6 capbank_d_g64 cw={cw} cl={cl}
Xg7 hot k7 capbank_d_g128 cw={cw} cl={cl}
Xg8 hot k8 capbank_d_g137 cw={cw} cl={cl}
Xs0 hot k0 com c0 vdd vss capbank2_d_sw wn={max(wmin, 1e-8*ceil(kw*1*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs1 hot k1 com c1 vdd vss capbank2_d_sw wn={max(wmin, 1e-8*ceil(kw*2*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs2 hot k2 com c2 vdd vss capbank2_d_sw wn={max(wmin, 1e-8*ceil(kw*4*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs3 hot k3 com c3 vdd vss capbank2_d_sw wn={max(wmin, 1e-8*ceil(kw*8*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs4 hot k4 com c4 vdd vss capbank2_d_sw wn={max(wmin, 1e-8*ceil(kw*16*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs5 hot k5 com c5 vdd vss capbank2_d_sw wn={max(wmin, 1e-8*ceil(kw*32*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs6 hot k6 com c6 vdd vss capbank2_d_sw wn={max(wmin, 1e-8*ceil(kw*64*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs7 hot k7 com c7 vdd vss capbank2_d_sw wn={max(wmin, 1e-8*ceil(kw*128*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs8 hot k8 com c8 vdd vss capbank2_d_sw wn={max(wmin, 1e-8*ceil(kw*137*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
.ends capbank2_d

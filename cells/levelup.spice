* levelup: vddd-to-vdd level shifter of one code bit (Maulden architecture, "levelup"; Design review of the plan, row R5).
*   i     input at vddd levels (1.08-1.32 V), from capcode
*   o     output at vdd levels (0 or vdd, 3.0-3.6 V), to the select gates of one group in each of the six
*         capacitor banks (each bank makes its own complement from o); load about 0.5 pF
*   vddd  host core supply (1.08-1.32 V), feeds the input inverter only
*   vdd   3.0-3.6 V
*   vss   ground, common to both domains
*
* Circuit: an inverter in the vddd domain makes ib from i; hv NMOS MN1 (gate i) and MN2 (gate ib) pull down
* the two sides xb and x of a cross-coupled hv PMOS latch MP1/MP2; o = NOT xb through a vdd inverter
* (MPO/MNO) sized for the bank load. i = 1 -> xb = 0, x = vdd, o = vdd (group selected).
* After switching no path conducts (each side has its NMOS or its PMOS off): leakage only.
*
* Input inverter: sg13_lv MOS, not a kit standard cell, so the block needs only the kit's device models
* (no standard-cell netlist in the analog decks) and is drawn with the other devices of the cell.
*
* Switching against the fight: at i rising MN1 (gate at vddd, as low as 1.08 V) must pull xb down while
* MP1 still conducts with its gate x at 0 (VSG = vdd, up to 3.6 V). The worst case is slow NMOS with fast
* PMOS (kit corner mos_sf, "slow n, fast p"), cold or hot. MP1/MP2 are therefore narrow and long (weak)
* and MN1/MN2 wide at minimum L: the pull-down is many times the PMOS current at that corner.
*
* Power-up with vddd absent or late (R5): then i = 0 and ib = 0, both input NMOS are off, and a plain
* latch would settle by chance. Here the state o = 0 (xb = vdd, x = 0) is made by design:
*   1. xb is coupled to vdd: MOS capacitor MCB (hv PMOS, gate on xb, channel and well on vdd) and the gate
*      of the output PMOS MPO. While vdd ramps and xb lags, their channels invert and their gate
*      capacitance pulls xb up with vdd; x has no such coupling (only junctions).
*   2. keeper MNK (weak hv NMOS, gate xb) pulls x to vss as soon as xb passes its threshold; then MP1
*      (gate x) holds xb at vdd and MNK holds x at 0. That state is held by conducting devices without
*      vddd, so o stays 0 however long vddd is absent. The opposite state (x = vdd, xb = 0) has no
*      conducting device holding xb low without vddd, only leakage.
*   3. o = NOT xb: as long as xb follows vdd, MNO is on and MPO off, so o stays near 0 during the ramp.
* When vddd arrives with i = 0, ib rises, MN2 confirms x = 0: no glitch on o.
* MNK costs nothing in switching: at i rising its gate xb falls with the pull-down, at i falling it is off.

.subckt levelup i o vddd vdd vss
* vddd-domain input inverter: ib = NOT i
XMPI ib i vddd vddd sg13_lv_pmos w=1.0u l=0.13u ng=1   $ 2x the NMOS for equal edges; drives MN2's gate (~10 fF) in tens of ps
XMNI ib i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ minimum-length, small: the load is one hv gate

* input pull-downs (gates at vddd levels)
XMN1 xb i vss vss sg13_hv_nmos w=4.0u l=0.45u ng=2     $ minimum L, wide: at vgs = 1.08 V (slow n) it must beat MP1 at vsg = 3.6 V (fast p) many times over
XMN2 x ib vss vss sg13_hv_nmos w=4.0u l=0.45u ng=2     $ same as MN1: equal strength for both edges

* cross-coupled PMOS latch, weak so that the input NMOS win the fight
XMP1 xb x vdd vdd sg13_hv_pmos w=0.5u l=1.5u ng=1      $ long and narrow: a small fraction of MN1's current at mos_sf; still pulls xb up in a few ns
XMP2 x xb vdd vdd sg13_hv_pmos w=0.5u l=1.5u ng=1      $ same as MP1: symmetric switching delays

* power-up state (R5): coupling of xb to vdd and a keeper on x
XMCB vdd xb vdd vdd sg13_hv_pmos w=2.0u l=2.0u ng=1    $ MOS capacitor ~20 fF (4 um2 of hv gate oxide) from xb to vdd; inverts while xb lags vdd
XMNK x xb vss vss sg13_hv_nmos w=0.3u l=2.0u ng=1      $ keeper: weak (long) so it never matters against MP2, strong enough to hold x at 0 against leakage at 125 C

* vdd-domain output inverter: o = NOT xb, drives about 0.5 pF (six banks' select gates)
XMPO o xb vdd vdd sg13_hv_pmos w=6.0u l=0.45u ng=2     $ a few ns edge into 0.5 pF at ss, 3.0 V; its gate also couples xb to vdd at power-up
XMNO o xb vss vss sg13_hv_nmos w=3.0u l=0.45u ng=1     $ half the PMOS width (NMOS about twice as strong): similar fall time
.ends levelup

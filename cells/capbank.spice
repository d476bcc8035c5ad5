* capbank: switched binary capacitor bank, 392 cap_cmim units in nine groups, sg13_hv switches.
* Ports: hot com c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss.
*   hot  the switched node (A for a C1 bank, B for a C2 bank).
*   com  the bank's low-impedance node, carrying every unit's bottom plate (out for C1, vss for C2).
*   c[8:0] group selects at VDD levels (0 or vdd) from the level shifters; group k holds 2^k units
*        for k = 0..7, group 8 holds 137 units (1+2+...+128+137 = 392). For N <= 255 c[7:0] = N;
*        for N >= 256 c8 = 1 and c[7:0] = N - 137 (the code logic does that; the bank obeys its selects).
* Parameters: cw, cl  width and length of one unit's cap_cmim (the unit Cu, see cu below);
*   kw    NMOS width of a group's selecting gate per farad of the group (m/F), see capbank_sw;
*   wmin  smallest switch width; lsw its length (sg13_hv minimum 0.45 um); wpark parking-gate width.
* A unit's top plate (PLUS) is the switched plate: selected, it goes to hot through a CMOS transmission
* gate; unselected, a second transmission gate shorts it to com, so the unit holds no charge and never
* floats. The bottom plate (MINUS), with the larger plate capacitance to substrate, stays on com, so the
* unselected units put only the selecting gates' off junctions on hot, not their plates (architecture.md,
* capbank; design-review.md R1). cb is made from c inside each group's switch cell (R5).

* ---------------------------------------------------------------------------------------------------
* One unit: the kit's MIM capacitor plus estimated plate parasitics to substrate (vss). The kit's
* cap_cmim model has none; extraction of the drawn block replaces both estimates later. Both use the
* kit's cparasitic element, so they follow the cap corner (cap_cpara).
.subckt capbank_unit top bot vss cw=16u cl=16u
XC top bot cap_cmim w={cw} l={cl}
* bottom plate (Metal5) to substrate, an estimate: Metal5 encloses the MIM by 0.6 um (rule MIM.c), and
* the kit's Magic extraction table gives Metal5 to substrate 7.136 aF/um2 of area and 27.527 aF/um of
* edge (typical). 16 x 16 um unit: 2.11 + 1.89 = 4.0 fF (1.0% of Cu); 3.85 x 3.85 um: 0.74 fF (3.2%).
XCbp bot vss cparasitic c={7.136e-6*(cw+1.2u)*(cl+1.2u) + 2.7527e-11*2*(cw+cl+2.4u)}
* top plate (TopMetal1) to substrate, an estimate: the plate sits over its own Metal5 bottom plate,
* which shields it; what sees substrate is its lead to the group strap, taken as 2 um wide and
* cl/2 + 2 um long at the kit table's TopMetal1 figures, 5.649 aF/um2 and 37.383 aF/um on both edges.
* 16 x 16 um unit: 0.86 fF; 3.85 x 3.85 um: 0.34 fF. It is on hot only while the unit is selected.
XCtp top vss cparasitic c={5.649e-6*2u*(cl/2+2u) + 3.7383e-11*2*(cl/2+2u)}
.ends capbank_unit

* ---------------------------------------------------------------------------------------------------
* Groups by repetition (no m=): each doubles the one before; g137 = g128 + g8 + g1.
.subckt capbank_g2 top bot vss cw=16u cl=16u
Xa top bot vss capbank_unit cw={cw} cl={cl}
Xb top bot vss capbank_unit cw={cw} cl={cl}
.ends capbank_g2
.subckt capbank_g4 top bot vss cw=16u cl=16u
Xa top bot vss capbank_g2 cw={cw} cl={cl}
Xb top bot vss capbank_g2 cw={cw} cl={cl}
.ends capbank_g4
.subckt capbank_g8 top bot vss cw=16u cl=16u
Xa top bot vss capbank_g4 cw={cw} cl={cl}
Xb top bot vss capbank_g4 cw={cw} cl={cl}
.ends capbank_g8
.subckt capbank_g16 top bot vss cw=16u cl=16u
Xa top bot vss capbank_g8 cw={cw} cl={cl}
Xb top bot vss capbank_g8 cw={cw} cl={cl}
.ends capbank_g16
.subckt capbank_g32 top bot vss cw=16u cl=16u
Xa top bot vss capbank_g16 cw={cw} cl={cl}
Xb top bot vss capbank_g16 cw={cw} cl={cl}
.ends capbank_g32
.subckt capbank_g64 top bot vss cw=16u cl=16u
Xa top bot vss capbank_g32 cw={cw} cl={cl}
Xb top bot vss capbank_g32 cw={cw} cl={cl}
.ends capbank_g64
.subckt capbank_g128 top bot vss cw=16u cl=16u
Xa top bot vss capbank_g64 cw={cw} cl={cl}
Xb top bot vss capbank_g64 cw={cw} cl={cl}
.ends capbank_g128
.subckt capbank_g137 top bot vss cw=16u cl=16u
Xa top bot vss capbank_g128 cw={cw} cl={cl}
Xb top bot vss capbank_g8 cw={cw} cl={cl}
Xc top bot vss capbank_unit cw={cw} cl={cl}
.ends capbank_g137

* ---------------------------------------------------------------------------------------------------
* A group's switches: VDD inverter c -> cb, selecting gate top-hot (on when c = 1), parking gate
* top-com (on when c = 0). Both gates take their drive from the same c and the local cb, so they are
* complementary by construction (R5). Bodies: NMOS to vss, PMOS to vdd.
* wn: selecting NMOS width (set per group by capbank). The selecting PMOS is half as wide (not below
* wmin): over the signal range 0.45-1.55 V the NMOS carries the current (gate drive 1.45-2.55 V at
* VDD = 3.0 V), while the PMOS, with at most 1.55 V of gate drive, is nearly off in the slow corners;
* it is kept for the top of the range and for the fast corners, small so that its junction adds
* little to hot. ng keeps fingers at or below 4 um for the wide gates.
* wr: the group's width by the bank's kw rule; wn, its selecting NMOS, is xn times that (the bank's xn).
* The PMOS is half of wr, so a wider NMOS adds no PMOS junction to hot.
.subckt capbank_sw hot top com c vdd vss wn=0.3u wr=0.3u wmin=0.3u lsw=0.45u wpark=0.3u
.param wp = {max(wmin, 1e-8*ceil(wr/2/1e-8 - 1e-3))}
.param ngn = {max(1, ceil(wn/4u - 1e-3))}
.param ngp = {max(1, ceil(wp/4u - 1e-3))}
* inverter for cb: static load (two gates), minimum devices
XMi_n cb c vss vss sg13_hv_nmos w={wmin} l={lsw} ng=1
XMi_p cb c vdd vdd sg13_hv_pmos w={wmin} l={lsw} ng=1
* selecting transmission gate, top plate to hot; the drain pin is on hot, since with an even ng the
* kit's wrapper gives the drain the shared inner diffusions (the smaller junction) and hot carries
* every group's gate at every code
XMs_n hot c top vss sg13_hv_nmos w={wn} l={lsw} ng={ngn}
XMs_p hot cb top vdd sg13_hv_pmos w={wp} l={lsw} ng={ngp}
* parking transmission gate, top plate to com: carries no signal current, it only holds the idle
* unit's charge at zero (the largest group, 53 pF, settles through about 25 kohm within about 7 us of a
* code change, five time constants at slow MOS and 125 C; the code is static), so it is minimum size
* and adds the least junction to the group's top node
XMp_n top cb com vss sg13_hv_nmos w={wpark} l={lsw} ng=1
XMp_p top c com vdd sg13_hv_pmos w={wpark} l={lsw} ng=1
.ends capbank_sw

* ---------------------------------------------------------------------------------------------------
* The bank. Switch sizing (design-review.md R4): each group's series R*C at most about 25 ns (10 ns in the plan), with
* R = on resistance of the selecting gate for a signal at 0.45-1.55 V, VDD = 3.0 V, slow MOS. The
* selecting gate (NMOS W, PMOS W/2, L = 0.45 um) has about 3.8 kohm*um at -40 C and 7.4 kohm*um at
* 125 C, both at 1.55 V, its worst point (hand-run operating points, slow MOS, VDD = 3.0 V): hot, not
* cold, is the worst case, as the channel mobility falls faster than the threshold. kw = 1 um per pF
* put every group at or below 7.5 ns at 125 C (8.2 ns with cap_wcs) and 4.0 ns at -40 C (hand-run AC
* at 1 MHz of each group alone, slow MOS, VDD = 3.0 V, hot at 1.55 V). kw = 0.33 um per pF (about
* 3x those, at most about 25 ns): the selected NMOS gates sit at VDD (the level shifters' output), and
* their gate-to-channel capacitance on a and b was the second path of VDD into the filter (47 dB at
* 10 kHz, design notes "psrr"); a third of the width is a third of that capacitance, and of the
* fixed junction on hot. The series R lowers each stage's Q by about 2%, nearly the same at every
* code, and it is absorbed in the capacitor ratios (QFIX).  kw = 0.40 um per pF (revision 4 of the plan:
* R*C at most 25 ns at 1.65 V, the top of the middle stage's swing in the order 0.518 -> 1.932 -> 0.707):
* at 0.33 the C1-type bank read 25.8 ns at ss, 125 C, 3.0 V with hot at 1.65 V (crossings); 0.40 puts
* it near 21 ns, and the extra gate area costs about 1 dB of supply rejection (psrr 52.8 dB at 0.33,
* 51.0 dB at 0.45, tt, schematic run of the whole IP) while it lifts the THD at the middle stage's
* output (row headroom_thd) by about 1 dB at ss, 125 C (design notes, "headroom").
* Groups below that width keep the minimum gate (wmin, R*C smaller still): the R*C is NOT equal
* across groups, on purpose. Every selecting gate's hot-side junction and overlap hang on hot (and,
* through C1, on the op-amp output) at every code; keeping the small groups minimum keeps that fixed
* parasitic, and the stage's Q, nearly the same at every code. Widths come from the unit
* capacitance cu, so every bank is the same circuit scaled by its unit; widths rounded up to 10 nm.
* xn: the selecting NMOS as a whole multiple of its width by the kw rule (1 unless the stage gives
* more).  The drawn Q = 1.932 stage, the middle of the cascade, has xn = 3 in its C2 bank and 1 in its C1
* bank (cells/gen_biquads.py, XN): its node b swings about 0.39-1.61 V, and the NMOS's on-resistance at
* the top of that swing, changing with the signal, set the THD at that stage's output (row
* headroom_thd; design notes, "headroom").  The PMOS stays at half the kw rule's width (wr): a wider
* PMOS made that THD worse (its junction to the VDD well is on hot).
.subckt capbank hot com c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss
+ cw=16u cl=16u kw=0.40e6 wmin=0.3u lsw=0.45u wpark=0.3u xn=1
* nominal unit capacitance (1.5 fF/um2 of area and 40 aF/um of edge, the kit's cap_cmim typical):
* sizes the switches only, so it does not follow the cap corner
.param cu = {1.5e-3*cw*cl + 8e-11*(cw+cl)}
Xg0 t0 com vss capbank_unit cw={cw} cl={cl}
Xg1 t1 com vss capbank_g2 cw={cw} cl={cl}
Xg2 t2 com vss capbank_g4 cw={cw} cl={cl}
Xg3 t3 com vss capbank_g8 cw={cw} cl={cl}
Xg4 t4 com vss capbank_g16 cw={cw} cl={cl}
Xg5 t5 com vss capbank_g32 cw={cw} cl={cl}
Xg6 t6 com vss capbank_g64 cw={cw} cl={cl}
Xg7 t7 com vss capbank_g128 cw={cw} cl={cl}
Xg8 t8 com vss capbank_g137 cw={cw} cl={cl}
Xs0 hot t0 com c0 vdd vss capbank_sw wn={xn*max(wmin, 1e-8*ceil(kw*1*cu/1e-8))} wr={max(wmin, 1e-8*ceil(kw*1*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs1 hot t1 com c1 vdd vss capbank_sw wn={xn*max(wmin, 1e-8*ceil(kw*2*cu/1e-8))} wr={max(wmin, 1e-8*ceil(kw*2*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs2 hot t2 com c2 vdd vss capbank_sw wn={xn*max(wmin, 1e-8*ceil(kw*4*cu/1e-8))} wr={max(wmin, 1e-8*ceil(kw*4*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs3 hot t3 com c3 vdd vss capbank_sw wn={xn*max(wmin, 1e-8*ceil(kw*8*cu/1e-8))} wr={max(wmin, 1e-8*ceil(kw*8*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs4 hot t4 com c4 vdd vss capbank_sw wn={xn*max(wmin, 1e-8*ceil(kw*16*cu/1e-8))} wr={max(wmin, 1e-8*ceil(kw*16*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs5 hot t5 com c5 vdd vss capbank_sw wn={xn*max(wmin, 1e-8*ceil(kw*32*cu/1e-8))} wr={max(wmin, 1e-8*ceil(kw*32*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs6 hot t6 com c6 vdd vss capbank_sw wn={xn*max(wmin, 1e-8*ceil(kw*64*cu/1e-8))} wr={max(wmin, 1e-8*ceil(kw*64*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs7 hot t7 com c7 vdd vss capbank_sw wn={xn*max(wmin, 1e-8*ceil(kw*128*cu/1e-8))} wr={max(wmin, 1e-8*ceil(kw*128*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
Xs8 hot t8 com c8 vdd vss capbank_sw wn={xn*max(wmin, 1e-8*ceil(kw*137*cu/1e-8))} wr={max(wmin, 1e-8*ceil(kw*137*cu/1e-8))} wmin={wmin} lsw={lsw} wpark={wpark}
.ends capbank

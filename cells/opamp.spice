* opamp: two-stage Miller operational amplifier, sg13_hv (3.3 V) MOS.
* Ports: inp inn out vbp pd vdd vss.  vbp is the gate of the bias block's PMOS diode, whose unit
* (W = 10 um, L = 2 um, 2 fingers) carries 10 uA; every PMOS source here is a whole number of such units.
* pd (VDD levels, 1 = power-down; Maulden architecture, "Modes"): the bias block then pulls vbp to VDD, so
* M5 and M7 carry no current, and four NMOS here take the inner nodes tail, d1 and x and the output to
* vss, so that no gate floats and the output is held low (the datasheet says so).  All four sit on vss
* with their gates at pd: tail, the pair's own well, goes to vss with the pair's drains, so no junction
* of the pair is forward biased and the pair stays off whatever its inputs (gate at or above source).
* Budget (architecture.md, opamp): <= 80 uA, GBW >= 5 MHz, DC gain >= 70 dB, PM >= 60 deg in its
* biquad, input and output 0.35-1.65 V at 3.0 V (revision 4), the gain at both ends >= 60 dB at every
* 3.0 V crossing (revision 5, design review H1).
* First stage: PMOS pair (inn on the diode side, inp on the output side x: a PMOS gate that rises
* takes current from its side, so inp up -> x down -> out up), NMOS mirror load.
* Second stage: NMOS common source from x, PMOS current source; Miller Cc with nulling resistor Rz.
* Range bench (benches/opamp_range.sp, follower, 4 pF and 500 kohm; signoff sim at the sign-off corners and
* the 3.0 V crossings of crossings/maulden_crossings.toml, this file as now): open-loop gain at 0.35 / 1.0 /
* 1.65 V 79.2 / 85.4 / 86.5 dB at tt, 74.5 / 83.6 / 84.5 dB at ff_hot; the least end 71.5 dB at sf, 125 C,
* 3.0 V (55.0 dB with the mirror at W/L = 5). VDD: 60 uA (tail 20 + second stage 40).
.subckt opamp inp inn out vbp pd vdd vss
* tail: 2 units = 20 uA; L = 2 um for output resistance (CMRR, PSRR) and mirror matching
XM5a tail vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XM5b tail vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=2
* input pair: 10 uA each, W/L = 60 near weak inversion (gm/Id about 13, gm about 130 uS) for GBW
* with a small Cc; 60 um2 of gate each keeps flicker noise and offset (sigma < 2.5 mV) low.
* Bodies on tail (the pair's own NWell, drawn apart from the other PMOS): near weak inversion the
* gate-to-body capacitance is a large share of the gate's, and with the well on vdd it coupled VDD
* onto inp, which is node b of the Sallen-Key stage (R1 + R2 of hundreds of kohm): that path alone
* set the filter's supply rejection at 39 dB at 10 kHz (design notes, "psrr").  On tail the well
* follows the input, and there is no body effect to narrow the input range.
XM1 d1 inn tail tail sg13_hv_pmos w=60u l=1u ng=6
XM2 x inp tail tail sg13_hv_pmos w=60u l=1u ng=6
* mirror load: W/L = 10 at 10 uA, its Vgs low enough that the pair keeps |Vds| to stay saturated with
* inp at 0.35 V at every crossing (at W/L = 5 its gate sat at 0.76 V against the tail's 0.92 V at sf,
* 125 C, 3.0 V: 55 dB of gain there); L = 2 um for gain (A0 +4 dB over 1 um) and for its 1/f noise
* (L = 1 um at W/L = 20 raised the filter's noise by 5 uV: design notes, "op-amp range")
XM3 d1 d1 vss vss sg13_hv_nmos w=20u l=2u ng=2
XM4 x d1 vss vss sg13_hv_nmos w=20u l=2u ng=2
* second stage: 4x M4's W/L at 2x M4's current density -> 40 uA with no systematic offset (its gate at
* M4's drain, which equals M3's gate when the first stage is balanced)
XM6 out x vss vss sg13_hv_nmos w=80u l=2u ng=8
* its source: 4 units = 40 uA; gm6 about 300 uS puts the output pole near 3x GBW with 4 pF of load
XM7a out vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XM7b out vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XM7c out vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XM7d out vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=2
* Miller cap: 46 x 46 um cap_cmim, 3.2 pF + edge, sets GBW = gm1 / (2 pi Cc) near 6 MHz
XCc xc out cap_cmim w=46u l=46u
* nulling resistor: 20 squares of rppd, about 5.2 kohm = (1 + CL/Cc) / gm6, puts the zero in the left
* half plane near the output pole (12 squares gave 54 deg at ff 125 C with 4 pF, 20 give 65 deg)
XRz x xc vss rppd w=0.5u l=10u
* power-down pulls (gate pd): minimum hv NMOS; they carry only the leakage of the devices they turn
* off, and off (pd = 0) they add under 1 fF of drain junction to each node and pA of leakage
XMPt tail pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPd d1 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPx x pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPo out pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends opamp

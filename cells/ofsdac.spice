* ofsdac: the offset trim's current DAC (Maulden architecture, "Modes", Offset trim; design review F3, F4).
* Ports: io d5 d4 d3 d2 d1 d0 vbp pd vdd vss.
*   io      into the last stage's inverting input (biquad_q071's port inn), whose net holds only the
*           op-amp, the stage's Ro (2.0 kohm of rppd from the stage's out, cells/gen_biquads.py OFFSET)
*           and this port.  The current I that io sinks leaves the output at v(b) + I Ro.
*   d[5:0]  the offset code ofs, two's complement, at VDD levels (the code logic passes ofs through,
*           rtl/capcode.sv; the level shifters power up with every line 0, which is ofs = 0)
*   vbp     the bias block's PMOS gate line (VDD in power-down), from which the DAC takes its 10 uA
*   pd      power-down (VDD levels, 1 = off): vbd, the DAC's own mirror line, to vss
* Reference: MC, a copy of the bias block's PMOS diode (10 x 2 um, the same geometry), gives 10 uA to the
* DAC's own NMOS diode MD of 30 units (30 fingers of 3 x 18 um); every sink and the standing half's
* reference are units of that same geometry on vbd, so the unit current is Iu = 10 uA / 30 = 0.333 uA by
* device count alone, whatever the corner and temperature.  io sinks Iu (32 (1 - d5) + 16 d4 + 8 d3 +
* 4 d2 + 2 d1 + d0) through the switched sinks and takes 32 Iu from the standing PMOS source, so the net
* current sunk is Iu x ofs (d5 weighs -32, two's complement): ofs = 0 is a balance of the two 32-unit
* halves, and the step is Iu Ro = 0.70 mV at typical (0.5-0.9 mV asked at every process corner, F3; Iu
* is about 5% above 10 uA / 30, since MC's drain sits at about 2.5 V and the bias diode's at 1 V).
* The standing source is a copy of the 32-unit sink: a third 32-unit NMOS (MR, the same device on the
* same vbd) feeds a PMOS diode, mirrored 1:1 into io.  So the two halves are the same NMOS current at
* every temperature and corner, and their balance at ofs = 0 does not drift.  The correction is a
* current times a resistor: it drifts with the host's bias current and rppd's 170 ppm/K, not as a pair's
* I/gm (F4).  (Two earlier cuts drifted: design notes, "Offset DAC".)
* Binary sinks of one unit device each: monotonic as long as the 32-unit half differs from the other 31
* units by less than a unit (54 um2 units; row ofs_monotonic, with mismatch).
* The sinks sit at the bottom (source on vss), their switches above them with drains on io: io swings
* about 0.5-1.5 V with the output (and 0.35 V at the range's bottom), where a switch with its gate at
* VDD has a few kohm, a few tens of mV at 10 uA, and the sinks stay saturated (Vdsat about 0.15 V).
* L = 18 um (sinks) and 4 um (the PMOS half) for output resistance: io swings with the output, and a
* standing current that moves with it moves the output through Ro (g Ro, with g the conductance on io,
* is independent of the current for a given step).  Scratch runs of the Q = 0.707 stage alone, 2 kHz,
* 1.0 Vpp, tt, 3.0 V: THD -97.7 dBc without the DAC, -83.8 dBc with sinks of 1 x 6 um, -93.5 dBc with
* 3 x 18 um (the PMOS half at 12 um instead of 4 changed nothing: the sinks set it; design notes).  From VDD: 10 uA (MC) + 10.7 uA (the standing half's
* reference) + the standing half itself, which returns through the sinks.
.subckt ofsdac io d5 d4 d3 d2 d1 d0 vbp pd vdd vss
* reference: 10 uA from a copy of the bias block's PMOS diode into the DAC's own NMOS diode (30 units)
XMC vbd vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XMD vbd vbd vss vss sg13_hv_nmos w=90u l=18u ng=30
* vbd to vss in power-down (MC is already off with vbp at VDD): every sink and MR off, no gate floats
XMSd vbd pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* the standing half's reference: a copy of the 32-unit sink MN5 (32 fingers of 3 x 18 um) on vbd
XMR pr vbd vss vss sg13_hv_nmos w=96u l=18u ng=32
* PMOS diode and its 1:1 mirror into io (one geometry, L = 4 um for output resistance; W/L = 2 at
* 10.7 uA leaves io 1.35 V or more of headroom at VDD = 3.0 V); in power-down pr rises to VDD: off
XMPR pr pr vdd vdd sg13_hv_pmos w=8u l=4u ng=2
XMP32 io pr vdd vdd sg13_hv_pmos w=8u l=4u ng=2
* switched sinks: 2^k units each, one finger a unit (3 x 18 um, W/L = 1/6 as the diode's fingers), on vbd
XMN0 s0 vbd vss vss sg13_hv_nmos w=3u l=18u ng=1
XMN1 s1 vbd vss vss sg13_hv_nmos w=6u l=18u ng=2
XMN2 s2 vbd vss vss sg13_hv_nmos w=12u l=18u ng=4
XMN3 s3 vbd vss vss sg13_hv_nmos w=24u l=18u ng=8
XMN4 s4 vbd vss vss sg13_hv_nmos w=48u l=18u ng=16
XMN5 s5 vbd vss vss sg13_hv_nmos w=96u l=18u ng=32
* switches: NMOS, gate at VDD when on; d0..d4 select their sinks, the 32-unit half is on while d5 = 0
XS0 io d0 s0 vss sg13_hv_nmos w=1u l=0.45u ng=1
XS1 io d1 s1 vss sg13_hv_nmos w=1u l=0.45u ng=1
XS2 io d2 s2 vss sg13_hv_nmos w=1u l=0.45u ng=1
XS3 io d3 s3 vss sg13_hv_nmos w=1u l=0.45u ng=1
XS4 io d4 s4 vss sg13_hv_nmos w=1u l=0.45u ng=1
XS5 io d5b s5 vss sg13_hv_nmos w=1u l=0.45u ng=1
* d5b = NOT d5, a VDD inverter (minimum hv devices: one small gate)
XMPI d5b d5 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XMNI d5b d5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends ofsdac

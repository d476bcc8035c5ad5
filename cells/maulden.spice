* maulden: the whole IP, a band-selectable, trimmed sixth-order Butterworth low-pass
* (architecture.md, Block diagram and Top-level ports).  Decks .include this file; it is not a listed cell.
* Ports: in out ibias band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 pd ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 vdd vddd vss
*   in:      input about 1.0 V, from a 1 kohm source      out:  output, into the ADC's 1 pF
*   ibias:   10 uA sunk into the bias block's NMOS diode
*   band:    00 = 22 kHz (reset state), 01 = 32, 10 = 42, 11 = 52 kHz (VDDD logic)
*   trim:    two's complement t, -32..31 (VDDD logic); the table holds -24..+24 and saturates beyond
*   pd:      power-down, 1 = off (VDDD logic; Maulden architecture, "Modes"): the bias is cut, every op-amp
*            off with its inner nodes and output at vss (out held low); 0 at power-up with VDDD absent
*   ofs:     offset trim, two's complement, -32..31 (VDDD logic): the output moves by ofs steps of about
*            0.7 mV (the offset DAC into the last stage); 0 at power-up with VDDD absent
*   vdd:     3.0-3.6 V analog supply and level shifters' high side; vddd: 1.08-1.32 V, code logic only
.subckt maulden in out ibias band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 pd ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 vdd vddd vss
* code logic (kit standard cells, typed out from the synthesised rtl/capcode.sv): n = group selects,
* p = pd and d = ofs (the offset DAC takes the two's complement word as it is)
Xcode band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 pd ofs5 ofs4 ofs3 ofs2 ofs1 ofs0
+ n8 n7 n6 n5 n4 n3 n2 n1 n0 p d5 d4 d3 d2 d1 d0 vddd vss capcode
* nine level shifters, VDDD -> VDD; c[8:0] go to all six capacitor banks
XL8 n8 c8 vddd vdd vss levelup
XL7 n7 c7 vddd vdd vss levelup
XL6 n6 c6 vddd vdd vss levelup
XL5 n5 c5 vddd vdd vss levelup
XL4 n4 c4 vddd vdd vss levelup
XL3 n3 c3 vddd vdd vss levelup
XL2 n2 c2 vddd vdd vss levelup
XL1 n1 c1 vddd vdd vss levelup
XL0 n0 c0 vddd vdd vss levelup
* seven more for the modes: power-down (pdv) and the offset DAC's lines (e5..e0), VDDD -> VDD; each
* powers up with its output 0 when VDDD is absent or late: pd = 0 (the filter runs) and ofs = 0
XLp p pdv vddd vdd vss levelup
XLd5 d5 e5 vddd vdd vss levelup
XLd4 d4 e4 vddd vdd vss levelup
XLd3 d3 e3 vddd vdd vss levelup
XLd2 d2 e2 vddd vdd vss levelup
XLd1 d1 e1 vddd vdd vss levelup
XLd0 d0 e0 vddd vdd vss levelup
* bias tree: vbp for the three op-amps and the offset DAC; cut in power-down
XB ibias vbp pdv vdd vss bias
* offset DAC into the last stage's inverting input (port inn of biquad_q071)
XD inn e5 e4 e3 e2 e1 e0 vbp pdv vdd vss ofsdac
* the three stages in the order 0.518 -> 1.932 -> 0.707 (Maulden architecture, "Block diagram", revision
* 4; design review E7): the Q = 1.932 stage's R2, the largest noise source, peaks near fc and is then
* taken down by the Q = 0.707 stage behind it, instead of reaching the output straight (108.9 against
* 146.3 uV at tt, 125 C); the price is an inner peak of about 1.17x the input at the middle stage's
* output near 0.84 fc (row headroom_thd).  Each op-amp's output pin (oa) is tied to its stage output
* here, where a phase-margin bench breaks the loop instead.
XS1 in s1 s1 c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pdv vdd vss biquad_q052
XS2 s1 s2 s2 c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pdv vdd vss biquad_q193
XS3 s2 out out inn c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp pdv vdd vss biquad_q071
* estimated wire loads of the code bus: 9 lines of about 600 um of Metal3 to six banks, 60 fF each
Cwc8 c8 vss 60f
Cwc7 c7 vss 60f
Cwc6 c6 vss 60f
Cwc5 c5 vss 60f
Cwc4 c4 vss 60f
Cwc3 c3 vss 60f
Cwc2 c2 vss 60f
Cwc1 c1 vss 60f
Cwc0 c0 vss 60f
* and of the mode lines: pdv to the bias and three op-amps, about 600 um; e5..e0 to the DAC beside the
* last stage, about 200 um each
Cwpd pdv vss 60f
Cwe5 e5 vss 20f
Cwe4 e4 vss 20f
Cwe3 e3 vss 20f
Cwe2 e2 vss 20f
Cwe1 e1 vss 20f
Cwe0 e0 vss 20f
.ends maulden

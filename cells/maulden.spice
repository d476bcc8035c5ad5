* maulden: the whole IP, a band-selectable, trimmed sixth-order Butterworth low-pass
* (architecture.md, Block diagram and Top-level ports).  Decks .include this file; it is not a listed cell.
* Ports: in out ibias band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 vdd vddd vss
*   in:      input about 1.0 V, from a 1 kohm source      out:  output, into the ADC's 1 pF
*   ibias:   10 uA sunk into the bias block's NMOS diode
*   band:    00 = 22 kHz (reset state), 01 = 32, 10 = 42, 11 = 52 kHz (VDDD logic)
*   trim:    two's complement t, -32..31 (VDDD logic); the table holds -24..+24 and saturates beyond
*   vdd:     3.0-3.6 V analog supply and level shifters' high side; vddd: 1.08-1.32 V, code logic only
.subckt maulden in out ibias band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 vdd vddd vss
* code logic (kit standard cells, typed out from the synthesised rtl/capcode.sv): n = group selects
Xcode band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 n8 n7 n6 n5 n4 n3 n2 n1 n0 vddd vss capcode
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
* bias tree: vbp for the three op-amps
XB ibias vbp vdd vss bias
* the three stages in the order 0.518 -> 1.932 -> 0.707 (Maulden architecture, "Block diagram", revision
* 4; design review E7): the Q = 1.932 stage's R2, the largest noise source, peaks near fc and is then
* taken down by the Q = 0.707 stage behind it, instead of reaching the output straight (108.9 against
* 146.3 uV at tt, 125 C); the price is an inner peak of about 1.17x the input at the middle stage's
* output near 0.84 fc (row headroom_thd).  Each op-amp's output pin (oa) is tied to its stage output
* here, where a phase-margin bench breaks the loop instead.
XS1 in s1 s1 c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp vdd vss biquad_q052
XS2 s1 s2 s2 c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp vdd vss biquad_q193
XS3 s2 out out c8 c7 c6 c5 c4 c3 c2 c1 c0 vbp vdd vss biquad_q071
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
.ends maulden

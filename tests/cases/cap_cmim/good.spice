* a two-pin op-amp stand-in: XCc in another subcircuit first (not read), then the op-amp's
.subckt other a b
XCc a b cap_cmim w=5u l=5u
.ends other
.subckt opamp inp inn out vbp vdd vss
* XCc xc out cap_cmim w=99u l=99u   (a comment line: not read)
XRz x xc vss rppd w=0.5u l=10u
XCc xc out cap_cmim w=40u l=25u
.ends opamp

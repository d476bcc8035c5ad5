* XCc is a resistor here
.subckt opamp inp inn out vbp vdd vss
XCc xc out vss rppd w=0.5u l=10u
.ends opamp

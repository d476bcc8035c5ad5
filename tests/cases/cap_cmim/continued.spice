* the same capacitor, its sizes on a continuation line and in metres
.subckt opamp inp inn out vbp vdd vss
XCc xc out cap_cmim
+ w=40e-6 l=25e-6
.ends opamp

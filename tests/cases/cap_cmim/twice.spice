* w given twice
.subckt opamp inp inn out vbp vdd vss
XCc xc out cap_cmim w=40u l=25u w=46u
.ends opamp

* a width that is no number
.subckt opamp inp inn out vbp vdd vss
XCc xc out cap_cmim w=4O.0u l=25u
.ends opamp

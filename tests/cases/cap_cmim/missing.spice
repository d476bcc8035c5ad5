* the op-amp without its Miller capacitor line
.subckt opamp inp inn out vbp vdd vss
XRz x xc vss rppd w=0.5u l=10u
.ends opamp

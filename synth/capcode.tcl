# Synthesis of the code logic capcode (rtl/capcode.sv) onto the kit's standard cells.
# Run from the repository root:  TMPDIR=/tmp yosys -c synth/capcode.tcl
# Writes build/capcode/capcode_syn.v and build/capcode/capcode_stat.txt (cell count and area).
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/capcode
file mkdir $out

# kit cells as black boxes with their pin directions (for check, hilomap, insbuf)
read_liberty -lib $lib
read_slang -I rtl rtl/capcode.sv
hierarchy -check -top capcode
synth -top capcode -flatten
# combinational logic: no flip-flop is expected (checked below)
abc -liberty $lib
opt_clean
# constants from the kit's tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
# an output driven straight from an input or from another output gets a kit buffer, so the netlist
# has no port-to-port alias (SPICE cannot short two subcircuit ports without a device)
insbuf -buf sg13g2_buf_1 A X
opt_clean
check -assert
# fail if anything but a kit cell is left (no flip-flop, no yosys internal cell)
select -assert-none t:$* t:*DFF* t:*dff* t:*latch*
tee -o $out/capcode_stat.txt stat -liberty $lib
write_verilog -noattr $out/capcode_syn.v

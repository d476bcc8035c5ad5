# Timing constraints of capcode (rtl/capcode.sv) for the stock flow (Maulden architecture, "Logic (third
# step): capcode", Flow, and "Modes").  The logic is combinational between static host pins: band[1:0],
# trim[5:0], pd and ofs[5:0] are set by the host core; n[8:0], p and d[5:0] each feed a level shifter
# (cells/levelup.spice), sixteen in all, whose VDD-level lines go to the capacitor banks, the
# power-down circuits and the offset DAC.  p and d pass pd and ofs through one kit cell each (see
# config.mk).  Every path is framed by a virtual host clock; units: ns, pF.
current_design capcode

# virtual 50 MHz host clock: no port, it only frames the pin budgets
set clk_period 20.0
create_clock -name host -period $clk_period

# inputs arrive 30% into the period (6 ns): the host's register, its wires to the block and its skew
set_input_delay -clock host -max [expr {0.30 * $clk_period}] [all_inputs]
# earliest input change right at the host edge (0 ns): the host's register may switch at once
set_input_delay -clock host -min 0.0 [all_inputs]
# outputs needed 30% before the period's end (6 ns): the level shifters' own delay and the wires
# to the banks, the power-down circuits and the offset DAC
set_output_delay -clock host -max [expr {0.30 * $clk_period}] [all_outputs]
# outputs held until the host edge itself (0 ns): the level shifters hold no state clocked by the host
set_output_delay -clock host -min 0.0 [all_outputs]

# input drive: a kit buffer of strength 2, standing for the host's output buffer on each pin (band,
# trim, pd and ofs alike)
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
# output load on each of n[8:0], p and d[5:0]: one level shifter's input (its vddd inverter, about
# 3 fF, and the hv pull-down MN1, 4 x 0.45 um, about 8 fF) and its wire: 15 fF
set_load 0.015 [all_outputs]

# the kit Liberty's default fanout limit, stated so that repair and reports use it
set_max_fanout 8 [current_design]

# 5% on-chip variation on cell and net delays, early and late, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

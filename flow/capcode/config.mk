# capcode (rtl/capcode.sv) through the kit's stock OpenROAD flow on ihp-sg13g2 (Maulden architecture,
# "Logic (third step): capcode", Flow, and "Modes": inputs band, trim, pd and ofs; outputs n, p and d,
# each into a level shifter; pins and loads in constraint.sdc).  Run by flow/run.py, which sets
# WORK_HOME so that every output lands under build/flow/ (or $SIGNOFF_DIR), never in the flow's tree or
# in the sources.
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/capcode/config.mk WORK_HOME=...
CAPCODE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MAULDEN_ROOT := $(abspath $(CAPCODE_FLOW)/../..)

export DESIGN_NAME = capcode
export PLATFORM    = ihp-sg13g2

# the project's RTL and its generated table, read in place; the flow's yosys reads SystemVerilog
# through its built-in slang front end
export VERILOG_FILES        = $(MAULDEN_ROOT)/rtl/capcode.sv
export VERILOG_INCLUDE_DIRS = $(MAULDEN_ROOT)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(CAPCODE_FLOW)/constraint.sdc

# both Liberty corners of the platform (VDDD 1.08-1.32 V), timed and repaired together: slow for setup,
# fast for hold
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# area mapping: the pins are static and the budget is 8 ns, so the flow's synthesis maps for area
# (321 cells, 2,750 um2, against 362 cells, 3,510 um2, with its default speed script; both closed
# with more than 5 ns of setup slack in scratch runs of this flow, on the logic before the mode pins).
# With pd and ofs: 350 cells, 2,990 um2 after synthesis, p and d each through a kit buffer there
# (signoff sim signoff/maulden.toml flow; its synth_stat.txt and 1_2_yosys.v)
export ABC_AREA = 1

# a small square core at moderate utilisation.  The placer packs the cells in the middle of the core
# at its target density: at 0.60 with no padding the detailed router spent 145 s of a 200 s run on
# Metal2 shorts and spacing at pin access (scratch run, NUM_CORES=2); at 0.45, with one free site
# each side of every cell, 59 s
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# repair hold past zero, so the fast corner keeps a margin after routing.  The pass-through paths
# (pd to p, ofs to d) are the shortest: in the same run the repair put a kit delay cell
# (sg13g2_dlygate4sd3_1) in place of each of their buffers, and hold slack ended at 0.25 ns (fast)
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# routing tracks on the cells' grid (site 0.48 x 3.78 um: 0.48 in x, 0.42 in y on Metal1..Metal5)
# and a 0.3 layer adjustment for the global router (with the platform's tracks the detailed router
# took 195 s, with these 106 s: scratch runs at density 0.45 without padding, NUM_CORES=2)
export MAKE_TRACKS   = $(CAPCODE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(CAPCODE_FLOW)/fastroute.tcl

# filler only: no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# fixed seed for the detailed router
export OR_SEED = 7

# cores for OpenROAD: NUM_CORES from the environment, 2 if unset
export NUM_CORES ?= 2

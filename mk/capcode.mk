# capcode: the code logic, from rtl/ to an ngspice subcircuit of kit standard cells.
# Included by the top Makefile; run from the repository root. Tools on PATH: python3, yosys.
# Needs PDK_ROOT (the kit's cells and Liberty are read from $(PDK_ROOT)/ihp-sg13g2).
#   make capcode        build/capcode/capcode.spice (table checked, synthesis, typing)
#   make capcode-clean  remove build/capcode/

CAPCODE_BUILD := build/capcode
CAPCODE_SRC   := rtl/capcode.sv rtl/capcode_table.svh

.PHONY: capcode capcode-table-check capcode-clean

capcode: $(CAPCODE_BUILD)/capcode.spice

# The committed tables (the logic's and the model's) must equal what the generator writes now.
$(CAPCODE_BUILD)/table.ok: rtl/gen_capcode_table.py rtl/capcode_table.svh models/capcode_table.vams
	@mkdir -p $(CAPCODE_BUILD)
	python3 rtl/gen_capcode_table.py --out $(CAPCODE_BUILD)/capcode_table.svh
	@cmp -s $(CAPCODE_BUILD)/capcode_table.svh rtl/capcode_table.svh || \
	  { echo "capcode: rtl/capcode_table.svh differs from the generator's output; run python3 rtl/gen_capcode_table.py"; exit 1; }
	python3 rtl/gen_capcode_table.py --csv > $(CAPCODE_BUILD)/capcode_table.csv
	python3 rtl/gen_capcode_table.py --vams $(CAPCODE_BUILD)/capcode_table.vams
	@cmp -s $(CAPCODE_BUILD)/capcode_table.vams models/capcode_table.vams || \
	  { echo "capcode: models/capcode_table.vams differs from the generator's output; run python3 rtl/gen_capcode_table.py --vams models/capcode_table.vams"; exit 1; }
	@touch $@

capcode-table-check: $(CAPCODE_BUILD)/table.ok

$(CAPCODE_BUILD)/capcode_syn.v: $(CAPCODE_BUILD)/table.ok $(CAPCODE_SRC) synth/capcode.tcl
	@test -n "$(PDK_ROOT)" || { echo "capcode: PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(CAPCODE_BUILD)
	TMPDIR=/tmp yosys -q -l $(CAPCODE_BUILD)/yosys.log -c synth/capcode.tcl
	@grep "Chip area" $(CAPCODE_BUILD)/capcode_stat.txt

$(CAPCODE_BUILD)/capcode.spice: $(CAPCODE_BUILD)/capcode_syn.v synth/netlist2spice.py
	python3 synth/netlist2spice.py $< $@

capcode-clean:
	rm -rf $(CAPCODE_BUILD)

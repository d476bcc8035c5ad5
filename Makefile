# Maulden: the designer's verbs.  Run from the repository root; needs PDK_ROOT (the kit), ngspice,
# yosys, python3 with pytest, and the project's sign-off command, signoff.
#   make sim        the main job: the whole IP at the typical corner (trim, then fc at every band; gain)
#   make test       what CI runs: the build, the Python tests, the rule script on the drawn blocks and
#                   the whole sign-off run of every configuration (signoff/maulden.toml, the three
#                   stages' signoff/biquad_q052.toml, biquad_q193.toml, biquad_q071.toml and the peripheral
#                   blocks' signoff/bias.toml, ofsdac.toml, levelup.toml)
#   make capcode    the code logic, from rtl/ to build/capcode/capcode.spice
#   make capbank    the capacitor bank bench (capacitance at hot against N*Cu), typical corner
#   make BENCH      one bench at the typical corner: fc gain stopband noise thd pm supply startup
#                   offset psrr shape stageq levelup opamp_range pd ofs ofsdac (make BENCH
#                   CORNER=ss_cold for another corner)
#   make biquads    re-type cells/biquad_*.spice from cells/gen_biquads.py
#   make layout     draw every analog block: the three biquads (layout/biquad.py STAGE) and the bias block,
#                   the offset DAC and the level shifter (layout/bias.py, ofsdac.py, levelup.py) into
#                   build/layout/BLOCK.gds, and the IP's MIM and the drawn blocks' area from them
#                   (layout/plot_layout.py --mim: build/layout/mim.txt; the core with the code logic's
#                   estimate is the area bench's, --core)
#   make drawn      their own sign-off: DRC, LVS and each block's row on its extraction (signoff/BLOCK.toml)
#   make rules      the project's own LU.b and wide-line spacings on every build/layout/BLOCK.gds (doc/rules.md)
#   make crossings  each block's shortest bench once at the corner crossings, outside CI
#                   (crossings/maulden_crossings.toml; crossings/run.py writes doc/crossings.md)
#   make model      the Verilog-A model (models/maulden.va) against the transistors at one corner: block
#                   simulations, parameters, OpenVAF, trim, fc at every band (benches/model.py, row model_fc)
#   make model-sweep  the model's long temperature sweeps, -40..125 C in 5 C steps, every band, with each
#                   corner's parameters (models/sweep.py: doc/model_sweep.csv, doc/model_stopband.csv,
#                   doc/model_fc_temp.png; needs python3's matplotlib)
#   make thd-sweep  the whole IP's THD against frequency (52 kHz band, t = 0, 1.0 Vpp, 2 to 41.5 kHz, 3.0 V)
#                   at tt, ss_cold, ff_hot and ss_cold at 125 C, on two cores (benches/thd_sweep.py,
#                   doc/thd_curve.py: doc/thd_sweep.csv, doc/thd_sweep.png; needs python3's matplotlib)
#   make logic      the code logic's self-checking bench and reset test in Icarus (benches/logic.py)
#   make flow       the code logic through the kit's stock OpenROAD flow (flow/run.py)
#   make datasheet  doc/datasheet.md and its plots (doc/datasheet.py) from the last `make signoff` run
#                   (build/signoff/*/spec/values.csv), the response bench at tt and the model sweep's files
SHELL   := /bin/bash
CONFIG  := signoff/maulden.toml
CORNER  ?= tt
BENCHES := fc gain stopband noise thd pm supply startup offset psrr shape stageq levelup opamp_range \
           pd ofs ofsdac

include mk/capcode.mk

.PHONY: all sim test pytest signoff biquads biquads-check capbank crossings $(BENCHES)

all: capcode

sim: capcode layout
	signoff sim $(CONFIG) fc --corner tt --samples 0
	signoff sim $(CONFIG) gain --corner tt

pytest:
	PYTHONPATH=python python3 -m pytest -q tests

# the committed biquad files equal what their generator writes now
biquads-check:
	@tmp=$$(mktemp -d) && python3 cells/gen_biquads.py $$tmp && \
	for f in biquad_q052 biquad_q071 biquad_q193; do cmp -s $$tmp/$$f.spice cells/$$f.spice || \
	  { echo "cells/$$f.spice differs from cells/gen_biquads.py's output"; exit 1; }; done; rm -rf $$tmp

biquads:
	python3 cells/gen_biquads.py

# every configuration: the whole IP (with every drawn block extracted) and each drawn block alone
signoff: capcode layout
	rc=0; signoff run $(CONFIG) || rc=1; \
	for s in $(DRAWN); do signoff run signoff/$$s.toml || rc=1; done; exit $$rc

test: capcode-table-check biquads-check pytest rules signoff

capbank: capcode layout
	signoff sim $(CONFIG) capbank --corner $(CORNER)

# the drawn blocks (never committed: built here): the three biquads by one script, the peripheral blocks
# by a script each
STAGES_DRAWN := biquad_q052 biquad_q193 biquad_q071
BLOCKS_DRAWN := bias ofsdac levelup
DRAWN        := $(STAGES_DRAWN) $(BLOCKS_DRAWN)
.PHONY: layout drawn
layout:
	@mkdir -p build/layout
	set -o pipefail; for s in $(STAGES_DRAWN); do python3 layout/biquad.py $$s | tee build/layout/$$s.txt || exit 1; done
	set -o pipefail; for b in $(BLOCKS_DRAWN); do python3 layout/$$b.py | tee build/layout/$$b.txt || exit 1; done
	set -o pipefail; python3 layout/plot_layout.py --mim | tee build/layout/mim.txt

drawn: layout
	rc=0; for s in $(DRAWN); do signoff run signoff/$$s.toml || rc=1; done; exit $$rc

# not part of test: run once before the corners count as closed (about 30 minutes on 3 cores, estimated);
# CROSSINGS_ARGS passes more options to crossings/run.py (for example --corner NAME, or --source outside git)
crossings: capcode layout
	python3 crossings/run.py -j 3 $(CROSSINGS_ARGS)

$(BENCHES): capcode layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the project's own measure of LU.b and the wide-line spacings on the drawn blocks (doc/rules.md)
.PHONY: rules
rules: layout
	rc=0; for s in $(DRAWN); do python3 layout/rules.py build/layout/$$s.gds || rc=1; done; exit $$rc

# --- the model, the code logic, the datasheet ---
.PHONY: model model-sweep logic flow datasheet
model: capcode layout
	signoff sim $(CONFIG) model --corner $(CORNER)

# the model bench at the three corners (in parallel, a folder each), then the sweeps on the model
model-sweep: capcode layout
	@rm -rf build/model-sweep && mkdir -p build/model-sweep
	rc=0; for c in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) model --corner $$c --out build/model-sweep/$$c > build/model-sweep/$$c.log 2>&1 & \
	done; for j in 1 2 3; do wait -n || rc=1; done; tail -n 2 build/model-sweep/*.log; exit $$rc
	python3 models/sweep.py build/model-sweep

# THD against frequency (design review H7), outside CI: the thd_sweep bench at 3.0 V at the three corners
# (two at a time), then at ss_cold with 125 C; doc/thd_curve.py writes the CSV and the plot, naming this run
THD_SWEEP_RUN ?= make thd-sweep of $(shell date -u +%F), source $(shell git log -1 --format=%h 2>/dev/null)$(shell git diff --quiet HEAD 2>/dev/null || echo ' with changes')
.PHONY: thd-sweep
thd-sweep: capcode layout
	@rm -rf build/thd-sweep && mkdir -p build/thd-sweep
	signoff sim $(CONFIG) thd_sweep --corner tt,ss_cold,ff_hot --at vdd=3.0 -j 2 --out build/thd-sweep/corners
	signoff sim $(CONFIG) thd_sweep --corner ss_cold --at vdd=3.0 --at temp=125 -j 1 --out build/thd-sweep/ss_125c
	python3 doc/thd_curve.py build/thd-sweep --run "$(THD_SWEEP_RUN)"

logic:
	signoff sim $(CONFIG) logic

flow:
	signoff sim $(CONFIG) flow

# needs a finished `make signoff` (both configurations) and `make model-sweep`
DATASHEET_RUN ?= make signoff (signoff run of signoff/maulden.toml and every drawn block's configuration) of $(shell date -u -r build/signoff/maulden/spec/values.csv +%F 2>/dev/null), source $(shell git log -1 --format=%h 2>/dev/null)$(shell git diff --quiet HEAD 2>/dev/null || echo ' with changes')
datasheet: capcode layout
	signoff sim $(CONFIG) response --corner tt --out build/datasheet/response
	python3 layout/plot_layout.py
	python3 doc/datasheet.py --run "$(DATASHEET_RUN)"

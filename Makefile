# Maulden: the designer's verbs.  Run from the repository root; needs PDK_ROOT (the kit), ngspice,
# yosys, python3 with pytest, and the project's sign-off command, signoff.
#   make sim        the main job: the whole IP at the typical corner (trim, then fc at every band; gain)
#   make test       what CI runs: the build, the Python tests, the rule script on the drawn block and the
#                   whole sign-off run of both configurations (signoff/maulden.toml, signoff/biquad_q193.toml)
#   make capcode    the code logic, from rtl/ to build/capcode/capcode.spice
#   make capbank    the capacitor bank bench (capacitance at hot against N*Cu), typical corner
#   make BENCH      one bench at the typical corner: fc gain stopband noise thd pm supply startup
#                   offset psrr shape stageq levelup (make BENCH CORNER=ss_cold for another corner)
#   make biquads    re-type cells/biquad_*.spice from cells/gen_biquads.py
#   make layout     draw the Q = 1.932 biquad: build/layout/biquad_q193.gds (layout/biquad_q193.py)
#   make drawn      its sign-off: DRC, LVS and phase_margin_q193 on the extracted block
#                   (signoff/biquad_q193.toml)
#   make rules      the project's own LU.b and wide-line spacings on build/layout/biquad_q193.gds (doc/rules.md)
#   make crossings  each block's shortest bench once at the corner crossings, outside CI
#                   (crossings/maulden_crossings.toml; crossings/run.py writes doc/crossings.md)
SHELL   := /bin/bash
CONFIG  := signoff/maulden.toml
CORNER  ?= tt
BENCHES := fc gain stopband noise thd pm supply startup offset psrr shape stageq levelup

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
	@tmp=$$(mktemp -d) && cp cells/gen_biquads.py $$tmp/ && python3 $$tmp/gen_biquads.py && \
	for f in biquad_q052 biquad_q071 biquad_q193; do cmp -s $$tmp/$$f.spice cells/$$f.spice || \
	  { echo "cells/$$f.spice differs from cells/gen_biquads.py's output"; exit 1; }; done; rm -rf $$tmp

biquads:
	python3 cells/gen_biquads.py

# both configurations: the whole IP (with the drawn block extracted) and the drawn block alone
signoff: capcode layout
	signoff run $(CONFIG)
	signoff run signoff/biquad_q193.toml

test: capcode-table-check biquads-check pytest rules signoff

capbank: capcode layout
	signoff sim $(CONFIG) capbank --corner $(CORNER)

# the drawn Q = 1.932 biquad (never committed: built here)
.PHONY: layout drawn
layout:
	python3 layout/biquad_q193.py

drawn: layout
	signoff run signoff/biquad_q193.toml

# not part of test: run once before the corners count as closed (about 20 minutes on 3 cores);
# CROSSINGS_ARGS passes more options to crossings/run.py (for example --corner NAME, or --source outside git)
crossings: capcode layout
	python3 crossings/run.py -j 3 $(CROSSINGS_ARGS)

$(BENCHES): capcode layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the project's own measure of LU.b and the wide-line spacings on the drawn Q = 1.932 biquad (doc/rules.md)
.PHONY: rules
rules: layout
	python3 layout/rules.py build/layout/biquad_q193.gds

# ilistor

SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG := signoff/ilistor.toml
CORNER ?= tt
PYTHON_EXE ?= python3
GDS := build/gds/slice.gds

.PHONY: test decks pattern sim signoff crossings

# project tests
test:
	python3 -m pytest -q tests

# bench decks from their writer
decks:
	python3 benches/make_decks.py
	python3 benches/make_pair.py

# whole-macro write/read pattern at 0.75 V and one corner, about 30 CPU-minutes
# The transient runs in one piece and prints nothing until it ends (a stop and
# resume would make ngspice step across every later source edge), so this loop
# prints a line a minute to show that the run is alive.
pattern: decks $(GDS)
	@rm -rf build/sim/pattern
	@$(SIGNOFF) sim $(CONFIG) macro_pattern --corner $(CORNER) --at vdd=0.75 -j 1 --out build/sim/pattern & \
	run=$$!; begin=$$(date +%s); shown=0; \
	while kill -0 $$run 2>/dev/null; do \
	  sleep 5; minutes=$$(( ($$(date +%s) - begin) / 60 )); \
	  if [ $$minutes -gt $$shown ]; then \
	    shown=$$minutes; \
	    echo "pattern: $$minutes min, transient running"; \
	  fi; \
	done; \
	wait $$run

# any one bench: make sim BENCH=pair_write CORNER=ss_cold
sim: decks $(GDS)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)

# every check, as in CI
signoff: decks $(GDS)
	$(SIGNOFF) run $(CONFIG)

.PHONY: layout layout_png datasheet datasheet_runs

# drawn slice, redrawn on every call
layout:
	$(PYTHON_EXE) layout/slice.py

# The macro benches simulate the extracted slice, so they draw it when it is missing.
$(GDS): layout/slice.py
	$(MAKE) layout

# picture of the drawn slice
layout_png: layout
	$(PYTHON_EXE) layout/draw_png.py

# datasheet curves from the values of a recorded run
DATASHEET_RUN ?= runs/2026-12-24-datasheet
datasheet: layout_png
	python3 scripts/datasheet.py --record $(DATASHEET_RUN) --out doc/datasheet

# benches behind the curves, recorded under runs/, outside CI
datasheet_runs: decks $(GDS)
	python3 scripts/datasheet_runs.py --record $(DATASHEET_RUN)

# each block's shortest bench at the crossings of the ranges, outside CI
# Every crossing runs even when an earlier one fails, and the target fails at
# the end if any did. wl_timing is left out, as its crossings are recorded
# already.
CROSS_BENCHES := snm_read snm_hold bitline_current pair_write half_select control_path
CROSS_HOLD_BENCHES := snm_hold standby
CROSSINGS := ss_0c_1v32:ss_cold:vdd=1.32 ff_85c_0v75:ff_hot:vdd=0.75 sf_85c:sf_cold:temp=85 fs_0c:fs_hot:temp=0
CROSS_HOLD := ff_85c_0v60:ff_hot:vdd=0.6
crossings: decks $(GDS)
	@mkdir -p build/crossings
	@set -o pipefail; failed=""; \
	for crossing in $(CROSSINGS) $(CROSS_HOLD); do \
	  IFS=: read -r name corner at <<< "$$crossing"; \
	  benches="$(CROSS_BENCHES)"; \
	  if [ $$crossing = $(CROSS_HOLD) ]; then benches="$(CROSS_HOLD_BENCHES)"; fi; \
	  echo "crossings: $$name, $$benches"; \
	  $(SIGNOFF) sim $(CONFIG) $$benches --corner $$corner --at $$at --samples 0 -j 2 --out build/crossings/$$name 2>&1 \
	    | tee build/crossings/$$name.log || failed="$$failed $$name"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: failed at$$failed"; exit 1; fi; \
	echo "crossings: no run failed"

.PHONY: model model_slopes

# the model bench at one corner: make model CORNER=sf_cold
model: $(GDS)
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/sim/model

# The other corners take their supply and temperature slopes from tt, and
# benches share no results, so the tt fit is committed as model/tt_slopes.json.
model_slopes: $(GDS)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/sim/model_slopes
	cp build/sim/model_slopes/spec/model/tt/tt_slopes.json model/tt_slopes.json

.PHONY: cosim_vvp bist_flow bist_netlist

# engine for the co-simulation deck
cosim_vvp: build/bist/cosim_top.vvp

build/bist/cosim_top.vvp: bist/cosim_top.sv rtl/march_bist.sv
	@mkdir -p build/bist
	iverilog -g2012 -s cosim_top -o $@ bist/cosim_top.sv rtl/march_bist.sv

# engine through the stock flow, about 2 CPU-minutes
bist_flow:
	python3 flow/bench.py

# gate netlist from a fresh flow run, for the standby bench and signoff's comparison
bist_netlist: bist_flow
	cp build/bist/march_bist.sp spice/march_bist.sp
	cp build/bist/march_bist.v flow/march_bist.v

# ilistor

SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG := signoff/ilistor.toml
CORNER ?= tt

.PHONY: test decks pattern sim signoff crossings

# project tests
test:
	python3 -m pytest -q tests

# bench decks from their writer
decks:
	python3 benches/make_decks.py
	python3 benches/make_pair.py

# whole-macro write/read pattern at 0.75 V and one corner, with a line a minute
# The deck echoes how far the transient has come, and this loop shows the last
# such line, since signoff prints nothing until the run ends.
pattern: decks
	@rm -rf build/sim/pattern
	@$(SIGNOFF) sim $(CONFIG) macro_pattern --corner $(CORNER) --at vdd=0.75 -j 1 --out build/sim/pattern & \
	run=$$!; begin=$$(date +%s); shown=0; \
	while kill -0 $$run 2>/dev/null; do \
	  sleep 5; minutes=$$(( ($$(date +%s) - begin) / 60 )); \
	  if [ $$minutes -gt $$shown ]; then \
	    shown=$$minutes; \
	    reached=$$(grep -ahs '^progress: ' build/sim/pattern/spec/macro_pattern/*/run.log | tail -n 1 | sed 's/^progress: //'); \
	    echo "pattern: $$minutes min, $${reached:-macro_pattern started}"; \
	  fi; \
	done; \
	wait $$run

# any one bench: make sim BENCH=pair_write CORNER=ss_cold
sim: decks
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)

# every check, as in CI
signoff: decks
	$(SIGNOFF) run $(CONFIG)

PYTHON_EXE ?= python3

.PHONY: layout layout_png

# drawn slice
layout:
	$(PYTHON_EXE) layout/slice.py

# picture of the drawn slice
layout_png: layout
	$(PYTHON_EXE) layout/draw_png.py

# each block's shortest bench at the crossings of the ranges, outside CI
CROSS_BENCHES := snm_read snm_hold bitline_current pair_write half_select wl_timing control_path
crossings: decks
	mkdir -p build/crossings
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) $(CROSS_BENCHES) --corner ss_cold --at vdd=1.32 --samples 0 --out build/crossings/ss_0c_1v32 | tee build/crossings/ss_0c_1v32.log
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) $(CROSS_BENCHES) --corner ff_hot --at vdd=0.75 --samples 0 --out build/crossings/ff_85c_0v75 | tee build/crossings/ff_85c_0v75.log
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) snm_hold standby --corner ff_hot --at vdd=0.6 --samples 0 --out build/crossings/ff_85c_0v60 | tee build/crossings/ff_85c_0v60.log
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) $(CROSS_BENCHES) --corner sf_cold --at temp=85 --samples 0 --out build/crossings/sf_85c | tee build/crossings/sf_85c.log
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) $(CROSS_BENCHES) --corner fs_hot --at temp=0 --samples 0 --out build/crossings/fs_0c | tee build/crossings/fs_0c.log

# ilistor

SIGNOFF ?= signoff
CONFIG := signoff/ilistor.toml
CORNER ?= tt

.PHONY: test decks pattern sim signoff

# project tests
test:
	python3 -m pytest -q tests

# bench decks from their writer
decks:
	python3 benches/make_decks.py
	python3 benches/make_pair.py

# whole-macro write/read pattern at one corner
pattern: decks
	$(SIGNOFF) sim $(CONFIG) macro_pattern --corner $(CORNER) --out build/sim/pattern

# any one bench: make sim BENCH=pair_write CORNER=ss_cold
sim: decks
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)

# every check, as in CI
signoff: decks
	$(SIGNOFF) run $(CONFIG)

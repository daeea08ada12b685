SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim check test pending signoff patterns block clean

all: check

patterns:
	$(PYTHON) benches/pattern.py

sim:
	$(SIGNOFF) sim signoff/needlerx.toml link --corner tt --samples 0

# one block bench at one corner, e.g. make block BENCH=comp_block CORNER=ss
BENCH ?= trip
CORNER ?= tt
block:
	$(SIGNOFF) sim signoff/needlerx.toml $(BENCH) --corner $(CORNER) --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

check: test pending signoff

clean:
	rm -rf build

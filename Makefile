SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
DRAWN := atten preamp comp gain bias obuf enable
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim check test pending signoff patterns block crossings cm-steps layout layout-png model model-plots datasheet-runs datasheet clean

all: check

patterns:
	$(PYTHON) benches/pattern.py

# drawn blocks: build/gds/{cell}.gds, and build/folded/{cell}.spice, Magic's extraction with identical
# parallel fingers folded (layout/fold.py), which every configuration simulates
GDS := $(DRAWN:%=build/gds/%.gds)
FOLDED := $(DRAWN:%=build/folded/%.spice)

build/gds/%.gds: layout/%.py layout/draw.py ip/%.sp
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/$*.py $@

# a layout that lvs refuses leaves no netlist: signoff's lvs then says why, and no run simulates a stale one
build/folded/%.spice: build/gds/%.gds layout/fold.py
	@mkdir -p build/folded
	@rm -f $@ build/extracted/$*.spice
	@$(SIGNOFF) extract layout/extract.toml $* || echo "extraction of $* failed: no build/folded/$*.spice"
	@if [ -f build/extracted/$*.spice ]; then $(PYTHON) layout/fold.py build/extracted/$*.spice $@; fi

# always redrawn: a planted fault's copy may not keep the sources' times
layout:
	@$(MAKE) --no-print-directory -B $(GDS) $(FOLDED)

layout-png:
	@for cell in $(DRAWN); do $(KLAYOUT_PYTHON) layout/$$cell.py build/gds/$$cell.gds --png layout/$$cell.png || exit 1; done

sim: $(FOLDED)
	$(SIGNOFF) sim signoff/needlerx.toml link --corner tt --samples 0

# one block bench at one corner, e.g. make block BENCH=comp_block CORNER=ss
BENCH ?= trip
CORNER ?= tt
block: $(FOLDED)
	$(SIGNOFF) sim signoff/needlerx.toml $(BENCH) --corner $(CORNER) --samples 0

# the crossings run, outside CI: every block bench, the bias loop, trip and switching
CROSSINGS := ss_cold,ff_hot_4v5,ff_res_high,ss_res_low
crossings: $(FOLDED)
	$(SIGNOFF) sim benches/crossings.toml atten_block bias_block bias_loop preamp_block comp_block obuf_block trip iin switching startup bias_startup \
		--corner $(CROSSINGS) --samples 0 --out build/crossings

# common-mode steps outside CI: +-1.5 V held at the pins, and the 5 ns steps at +-200 mV and +-1.5 V
cm-steps: $(FOLDED)
	$(SIGNOFF) sim signoff/needlerx.toml cm_step --corner tt,ss,ff,sf,fs --samples 0 --at vid=-1.5,1.5 --out build/cm_steps/slow
	$(SIGNOFF) sim signoff/needlerx.toml cm_step --corner tt,ss,ff,sf,fs --samples 0 --at vid=-1.5,-0.2,0.2,1.5 --at tstep=5n --out build/cm_steps/fast

# the model bench alone at one corner into build/model; the eye diagrams in doc/
# come from the tt folder of a whole signoff run, or MODEL_RUN=build/model/spec/model/tt
MODEL_RUN ?= build/signoff/needlerx/spec/model/tt
model: $(FOLDED)
	$(SIGNOFF) sim signoff/needlerx.toml model --corner $(CORNER) --out build/model

model-plots:
	$(PYTHON) model/plots.py $(MODEL_RUN) doc

DATASHEET_CONFIG ?= signoff/needlerx.toml
DATASHEET_RUNS ?= build/datasheet
DATASHEET_JOBS ?= 2
DATASHEET_SIM = $(SIGNOFF) sim $(DATASHEET_CONFIG) --samples 0 -j $(DATASHEET_JOBS)

# the datasheet's sweeps, outside CI, two ngspice runs at a time unless DATASHEET_JOBS says
datasheet-runs: $(FOLDED)
	$(DATASHEET_SIM) trip --corner tt --at vcm=-7,-4,-1,2,5,9,12 --at temp=-40,27,125 --out $(DATASHEET_RUNS)/trip_cm
	$(DATASHEET_SIM) icc_cm --corner tt --at vcm=-7,-4,0,2.5,5,9,12 --out $(DATASHEET_RUNS)/icc_cm
	$(DATASHEET_SIM) icc_cm --corner tt,ss,ff,sf,fs --at vcm=-7,2.5,12 --out $(DATASHEET_RUNS)/icc_corners
	$(DATASHEET_SIM) release_low --corner tt,ss,ff,sf,fs --at temp=-40,27,125 --out $(DATASHEET_RUNS)/release_low

# doc/datasheet.md and its curves from the full sign-off run and the sweeps above
datasheet:
	$(PYTHON) doc/datasheet.py --run $(DATASHEET_RUN) --sweeps $(DATASHEET_RUNS) --jobs $(DATASHEET_JOBS)

test:
	$(PYTHON) -m pytest -q tests

signoff: $(FOLDED)
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

check: test pending layout signoff

clean:
	rm -rf build

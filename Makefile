# ---------------------------------------------------------------------------
# Makefile -- builds and runs of the reference buffer
# ---------------------------------------------------------------------------
IVERILOG      ?= iverilog
PYTHON        ?= python3
SIGNOFF       ?= signoff
KLAYOUT       ?= klayout
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIG        := signoff/refbuf.toml
CONFIGS       := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL_SOURCES := rtl/refbuf_ctrl.sv
RTL_IMAGE   := build/rtl/refbuf_ctrl.vvp

LAYOUT_SCRIPTS := $(wildcard layout/refbuf_*.py)

.PHONY: rtl layout snapshots wake logic flow test pytest signoff crossings dac_superposition long_records tap_events

# Sequencer image for d_cosim
rtl: $(RTL_IMAGE)

$(RTL_IMAGE): $(RTL_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $(RTL_SOURCES)

# Drawn blocks, one GDS for each layout script, always rebuilt
layout:
	mkdir -p build/gds
	@for script in $(LAYOUT_SCRIPTS); do \
		echo "$(LAYOUT_PYTHON) $$script"; \
		$(LAYOUT_PYTHON) $$script build/gds/$$(basename $$script .py).gds || exit 1; \
	done

# Pictures of the drawn blocks for the documents
snapshots: layout
	@for script in $(LAYOUT_SCRIPTS); do \
		cell=$$(basename $$script .py); \
		$(KLAYOUT) -zz -r layout/snapshot.py -rd gds=build/gds/$$cell.gds \
			-rd png=doc/layout_$$cell.png || exit 1; \
	done

# Whole-circuit wake at the typical corner
wake: rtl layout
	$(SIGNOFF) sim $(CONFIG) wake --corner tt

# Sequencer testbench and reset test, then its OpenROAD flow
logic:
	$(SIGNOFF) sim $(CONFIG) logic -j 2 --out build/dev/logic

flow:
	$(SIGNOFF) sim $(CONFIG) flow -j 2 --out build/dev/flow

# Tests, open items and the sign-off of every configuration
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest

signoff: rtl layout
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'
	@for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || exit 1; \
	done

# Shortest benches at the crossings of the ranges, outside CI
CROSSINGS        := ss_hot ff_cold tt_rc_high tt_rc_low
CROSSING_BENCHES := loop trim calpath powerdown wake

crossings: rtl layout
	@for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			$(SIGNOFF) sim signoff/extra/crossings.toml $$bench --corner $$corner --samples 0 \
				--out build/crossings/$$corner/$$bench || exit 1; \
		done; \
	done

# DAC by superposition against the full code sweep, three samples, outside CI
dac_superposition: rtl layout
	$(SIGNOFF) sim signoff/extra/model_checks.toml superposition --corner tt -j 3 --out build/superposition

# Long duty-cycled wake records of the model at tt, outside CI
long_records: rtl layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 3 --out build/records/sim
	$(PYTHON) -m refbuf.records build/records/sim/spec/model/tt/model.json build/records

# Tap during a wake cut short by EN and a sleep entry at ss_cold, outside CI
tap_events: rtl layout
	$(SIGNOFF) sim signoff/extra/tap_events.toml wake_cut --corner ss_cold --samples 0 --out build/tap_events

# Datasheet plots from a sign-off run, all when PLOTS is empty
PLOT_RUN ?= build/signoff/refbuf
PLOTS    ?=

.PHONY: plots
plots:
	@test -f $(PLOT_RUN)/spec/values.csv || \
		{ echo "error: $(PLOT_RUN) holds no sign-off run; make signoff writes one" >&2; exit 1; }
	$(PYTHON) -m refbuf.plots --run $(PLOT_RUN) --out doc $(PLOTS)

# ---------------------------------------------------------------------------
# Makefile -- builds and runs of the reference buffer
# ---------------------------------------------------------------------------
IVERILOG ?= iverilog
SIGNOFF  ?= signoff
CONFIG   := signoff/refbuf.toml

RTL_SOURCES := rtl/refbuf_ctrl.sv
RTL_IMAGE   := build/rtl/refbuf_ctrl.vvp

.PHONY: rtl wake

# Sequencer image for d_cosim
rtl: $(RTL_IMAGE)

$(RTL_IMAGE): $(RTL_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $(RTL_SOURCES)

# Whole-circuit wake at the typical corner
wake: rtl
	$(SIGNOFF) sim $(CONFIG) wake --corner tt

# ------------------------------------------------------------------------------
# Makefile   build, user runs and tests of pewter-quad
# ------------------------------------------------------------------------------

SHELL     := /bin/bash
CONFIG    := signoff/pewter_quad.toml
CORNER    ?= typ
TEMP      ?=
VDD       ?=
export PDK := ihp-sg13g2

SCHEMATICS := $(wildcard design/*.sch)
NETLISTS   := $(patsubst design/%.sch,build/netlist/%.spice,$(SCHEMATICS))

# ------------------------------------------------------------------ netlists

.PHONY: netlists
netlists: $(NETLISTS)

# xschem exits 0 even when a kit symbol is missing, so the text is checked.
build/netlist/%.spice: design/%.sch $(wildcard design/*.sym) design/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile design/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1
	@if grep -q 'IS MISSING' $@; then echo "$@: missing symbol"; rm -f $@; exit 1; fi
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no subckt $*"; rm -f $@; exit 1; }

.PHONY: clean
clean:
	rm -rf build

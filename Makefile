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
SEQUENCER  := build/seq/pq_seq

# signoff sim conditions from TEMP and VDD
comma := ,
AT    := $(strip $(if $(TEMP),temp=$(TEMP)) $(if $(VDD),vdd=$(VDD)))
ATARG := $(if $(AT),--at $(subst $() $(),$(comma),$(AT)))

.PHONY: all build netlists sequencer mu wake pout gain psat pdown vreg kick layout model test clean
all: build

build: netlists sequencer

# ---------------------------------------------------------------- netlists

netlists: $(NETLISTS)

# xschem exits 0 even when a kit symbol is missing, so the text is checked.
build/netlist/%.spice: design/%.sch $(wildcard design/*.sym) design/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile design/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1
	@if grep -q 'IS MISSING' $@; then echo "$@: missing symbol"; rm -f $@; exit 1; fi
	@grep -qi '^\.subckt $* ' $@ || { echo "$@: no subckt $*"; rm -f $@; exit 1; }

build/netlist/pq_core.spice: design/pq_ua.sch

# ---------------------------------------------------------------- sequencer

sequencer: $(SEQUENCER)

$(SEQUENCER): rtl/pq_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- user runs

mu wake pout gain psat pdown vreg kick: build
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(ATARG)

layout model:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

# ---------------------------------------------------------------- tests

test: build
	tclsh tests/all.tcl
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "---------------------------------------- signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

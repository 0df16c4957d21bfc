# ------------------------------------------------------------------------------
# Makefile   build, user runs and tests of pewter-quad
# ------------------------------------------------------------------------------

SHELL     := /bin/bash
CONFIG    := signoff/pewter_quad.toml
CORNER    ?= typ
TEMP      ?=
VDD       ?=
HALF      ?=
PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK := ihp-sg13g2

# iverilog takes TEMP as its temporary folder, so the user's conditions stay
# out of every recipe's environment and reach signoff only as arguments.
unexport CORNER TEMP VDD HALF

# xschem's rcfile, the flow script and signoff read the kit and the flow
# from the environment.
export PDK_ROOT FLOW_HOME

SCHEMATICS := $(wildcard design/*.sch)
NETLISTS   := $(patsubst design/%.sch,build/netlist/%.spice,$(SCHEMATICS))
SEQUENCER  := build/seq/pq_seq
ROUTED     := build/flow/results/ihp-sg13g2/pq_seq/base/6_final_cells.v
SEQ_CELLS  := build/seq/pq_seq_cells.spice
STDCELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_MAG   := build/layout/pq_core.mag
FOLDED     := build/extracted/pq_core_folded.spice

# ---------------------------------------------------------------- conditions

# The specification's ranges: 1.08 to 1.32 V and -40 to 85 C.
in_range = $(shell awk 'BEGIN { v = "$(2)"; exit !(v ~ /^[-+]?[0-9]+([.][0-9]*)?$$/ && v + 0 >= $(3) && v + 0 <= $(4)) }' && echo yes)

ifneq ($(CORNER),$(filter $(CORNER),typ slow cold fast))
$(error CORNER=$(CORNER) is not a corner; take typ, slow, cold or fast)
endif
ifneq ($(VDD),)
ifneq ($(call in_range,VDD,$(VDD),1.08,1.32),yes)
$(error VDD=$(VDD) is outside the specified supply range of 1.08 to 1.32 V)
endif
endif
ifneq ($(TEMP),)
ifneq ($(call in_range,TEMP,$(TEMP),-40,85),yes)
$(error TEMP=$(TEMP) is outside the specified temperature range of -40 to 85 C)
endif
endif
ifneq ($(HALF),$(filter 0 1,$(firstword $(HALF))))
$(error HALF=$(HALF) is not a mode; take 0 for full power or 1 for half power)
endif

ifeq ($(filter clean setup,$(MAKECMDGOALS)),)
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib),)
$(error the IHP SG13G2 kit is not at $(PDK_ROOT)/ihp-sg13g2 (no libs.tech/ngspice/models/cornerMOSlv.lib); set PDK_ROOT)
endif
endif

# One --at a condition: signoff reads a comma as a sweep. Without HALF a
# bench runs the modes that its rows ask for at the corner, and HALF=0 or 1
# runs that mode alone.
AT    := $(strip $(if $(TEMP),temp=$(TEMP)) $(if $(VDD),vdd=$(VDD)) $(if $(HALF),half=$(HALF)))
ATARG := $(foreach condition,$(AT),--at $(condition))

.PHONY: all build setup netlists sequencer cells folded mu wake pout gain psat pdown vreg kick layout model layout-plot model-params plots test clean
all: build

build: netlists sequencer cells folded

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

# The routed sequencer for the pdown bench, through the flow once.
cells: $(SEQ_CELLS)

$(ROUTED): rtl/pq_seq.sv flow/pq_seq.tcl
	rm -rf build/flow
	tclsh flow/pq_seq.tcl build/flow

$(SEQ_CELLS): $(ROUTED) flow/cells_spice.tcl
	@mkdir -p $(@D)
	tclsh flow/cells_spice.tcl $< $(STDCELLS) $@ clk rst_n en half bias_en drv_en pa_en fast ready half_en VDD VSS

# ---------------------------------------------------------------- core layout

folded: $(FOLDED)

$(CORE_MAG): layout/pq_core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pq_core.tcl > $(@D)/pq_core.log 2>&1

build/extracted/pq_core.spice: $(CORE_MAG) build/netlist/pq_core.spice build/netlist/pq_ua.spice signoff/pq_core.toml
	signoff extract -D folded= signoff/pq_core.toml pq_core

$(FOLDED): build/extracted/pq_core.spice build/netlist/pq_core.spice layout/fold.tcl
	tclsh layout/fold.tcl $< build/netlist/pq_core.spice $@

layout: build
	@status=0; signoff run signoff/pq_core.toml || status=$$?; \
	  tclsh bench/print_layout.tcl build/signoff/pq_core/report.json || status=1; \
	  exit $$status

# ---------------------------------------------------------------- user runs

# Each bench and corner has its own run folder, so that two corners can run
# at once and make plots finds both.
RUNS := build/signoff/runs
RUN   = $(RUNS)/$@-$(CORNER)$(subst =,,$(subst $() $(),-,$(if $(AT),-$(AT))))

# signoff sim exits non-zero when a row is missed, and the run's figures
# are printed all the same before make stops.
SIM = signoff sim $(CONFIG) $@ --corner $(CORNER) $(ATARG) --out $(RUN)
mu pout wake model gain psat pdown vreg kick: build
	@echo "$(SIM)"; status=0; $(SIM) || status=$$?; \
	  tclsh bench/print_run.tcl $@ $(RUN)/spec/$@ || status=1; \
	  exit $$status

# ---------------------------------------------------------------- committed views

# The user runs leave tracked files alone. These targets refresh them: the
# core's plot, and the typical corner's model parameters that the
# sequencer's bench reads.
layout-plot: build
	$(PYTHON_EXE) layout/plot.py build/extracted/pq_core.gds \
	  $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/pq_core_layout.png 900

# Both modes at typ, one after the other: the full-power run gives every
# shared parameter, and the half-power run adds its own half_ set.
MODEL_TYP      := $(RUNS)/model-params/spec/model/typ_half_0.0
MODEL_TYP_HALF := $(RUNS)/model-params-half/spec/model/typ_half_1.0
model-params: build
	signoff sim $(CONFIG) model --corner typ --at half=0 --out $(RUNS)/model-params
	signoff sim $(CONFIG) model --corner typ --at half=1 --out $(RUNS)/model-params-half
	@half=$$(grep '^half_' $(MODEL_TYP_HALF)/pq_model.params) || \
	  { echo "model-params: the half-power run wrote no half_ parameters"; exit 1; }; \
	{ echo "# generated by model/fit.tcl through make model-params (typ, both modes); not edited by hand"; \
	  tail -n +2 $(MODEL_TYP)/pq_model.params; echo "$$half"; } > model/pq_model_typ.params
	@cat model/pq_model_typ.params

# ---------------------------------------------------------------- plots

POUT_TYP  := $(RUNS)/pout-typ/spec/pout/typ
POUT_SLOW := $(RUNS)/pout-slow/spec/pout/slow
POUT_HALF := $(RUNS)/pout-typ-half1/spec/pout/typ_half_1.0
MU_FAST   := $(RUNS)/mu-fast/spec/mu/fast
WAKE_TYP  := $(RUNS)/wake-typ/spec/wake/typ

plots: doc/pout.png doc/pout_half.png doc/mu_fast.png doc/wake.png
	@echo "plots: $^"

doc/pout.png: doc/plots/pout.gp $(POUT_TYP)/pout_sweep.txt $(POUT_SLOW)/pout_sweep.txt
	gnuplot -e "typ='$(POUT_TYP)'; slow='$(POUT_SLOW)'; output='$@'" $<

doc/pout_half.png: doc/plots/pout_half.gp $(POUT_TYP)/pout_sweep.txt $(POUT_HALF)/pout_sweep.txt
	gnuplot -e "full='$(POUT_TYP)'; half='$(POUT_HALF)'; output='$@'" $<

doc/mu_fast.png: doc/plots/mu.gp $(MU_FAST)/mu_curve_deg.txt $(MU_FAST)/mu_curve_nodeg.txt
	gnuplot -e "folder='$(MU_FAST)'; corner='fast'; output='$@'" $<

doc/wake.png: doc/plots/wake.gp $(WAKE_TYP)/wake_envelope.txt
	gnuplot -e "folder='$(WAKE_TYP)'; corner='typ'; vdd=1.2; output='$@'" $<

$(RUNS)/%.txt:
	@echo "make plots: $@ is missing; run make pout, mu or wake at the corner and mode in its path"; exit 1

# ---------------------------------------------------------------- tests

# The tests and every other configuration run beside the macro's
# configuration, because they are mostly single-threaded and fit beside its
# simulations; their logs are printed once the macro's run has finished.
test: build
	@mkdir -p build/logs; \
	tclsh tests/all.tcl > build/logs/tests.log 2>&1 & pids=$$!; \
	logs=build/logs/tests.log; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/pewter_quad.toml) continue;; esac; \
	  log=build/logs/$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; \
	  logs="$$logs $$log"; \
	done; \
	status=0; signoff run signoff/pewter_quad.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat $$logs; \
	echo "---------------------------------------- signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

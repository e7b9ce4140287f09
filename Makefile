# bohrix build and verification

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
PYTHON_EXE  ?= python3
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS       := bohrix_tgate bohrix_ota bohrix_comparator bohrix_bias bohrix_phases
NETLISTS    := $(CELLS:%=build/xschem/%.spice)
RTL         := rtl/bohrix_logic.sv rtl/bohrix_sync.sv rtl/bohrix_weigh.sv rtl/bohrix_table.sv
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG      := signoff/bohrix.toml
FLOW_GDS    := build/flow/results/sky130hd/bohrix_logic/base/6_final.gds

export TMPDIR := /tmp
export PDK_ROOT

.PHONY: all netlist rtl table typical corners crossed logic model layout merged core picture plots test clean

all: netlist rtl

# schematics to SPICE
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $< > $(@D)/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat $(@D)/$*.log; exit 1; }

# logic image for d_cosim
rtl: build/rtl/bohrix_cosim.vvp

build/rtl/bohrix_cosim.vvp: rtl/bohrix_cosim.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# the radix table is generated and committed
table:
	tclsh scripts/gen_table.tcl rtl/bohrix_table.sv

# the whole converter at typical, without the mismatch samples
typical: netlist rtl layout merged
	@echo "typical: one convert run at tt, measured at 11.5 CPU-minutes with the stock ngspice (commit 8357a7c)"
	signoff sim $(CONFIG) convert --corner tt --samples 0

# convert at every corner and under mismatch, recorded in doc/results
corners: netlist rtl layout merged
	@echo "corners: five convert runs on five cores, measured at 15 minutes and 69 CPU-minutes with the stock ngspice, build included (commit 3dea625)"
	tclsh scripts/corners.tcl $(CONFIG)

# short benches at the crossings of the specification's ranges, convert at the worst one
CROSSED_CONVERT ?= ss_1v62_105c
crossed: netlist rtl layout merged
	@echo "crossed: measured at 34 minutes on two cores (commit 1d8b005), 16 of them for the residue bench and 14 for convert"
	tclsh scripts/crossed.tcl $(CROSSED_CONVERT)

# reset test and self-checking bench, then the stock flow in build/flow with its figures
logic:
	@echo "logic: bench and reset test in under a second, then the flow, measured at 9 minutes and 16 CPU-minutes on two threads (commit f36eb74)"
	tclsh scripts/logic_bench.tcl
	tclsh scripts/flow_bench.tcl

$(FLOW_GDS): $(RTL) flow/config.mk flow/bohrix_logic.sdc
	tclsh scripts/flow_bench.tcl

# block decks on the extracted core at every corner, their fit, and the real-number model
model: netlist rtl layout merged
	@echo "model: three corners side by side, measured at 3.3 to 3.5 CPU-minutes each with the stock ngspice (commit 08a0985)"
	signoff sim $(CONFIG) model

# the drawn core
layout: netlist
	@mkdir -p build/layout
	magic -dnull -noconsole layout/core.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }

# Magic's extraction of the core with its parallel fingers merged, which the converter's benches
# simulate. It is extracted through the core's own configuration, which signs off on Magic's
# netlist and so does not name this file.
merged: layout
	@mkdir -p build/extracted
	signoff extract signoff/bohrix_core.toml bohrix_core > build/extracted/extract.log 2>&1 \
	  || { cat build/extracted/extract.log; exit 1; }
	tclsh scripts/merge_fingers.tcl build/extracted/bohrix_core.spice build/merged/bohrix_core.spice

core: layout
	@echo "core: DRC, LVS, extraction and the residue bench at three corners, the bench measured at 3.1 to 3.5 CPU-minutes a corner (commit a297296)"
	signoff run signoff/bohrix_core.toml

picture: layout $(FLOW_GDS)
	$(PYTHON_EXE) scripts/core_layout_png.py build/layout/bohrix_core.gds doc/img/core_layout.png
	$(PYTHON_EXE) scripts/core_layout_png.py $(FLOW_GDS) doc/img/logic_layout.png

# Datasheet plots from a model run and a convert run, by default those of `make model` and
# `make typical` at tt. The PNG files are generated and committed, each under 150 kB.
MODEL_RUN   ?= build/signoff/bohrix.sim.model/spec/model/tt
CONVERT_RUN ?= build/signoff/bohrix.sim.convert/spec/convert/tt
PLOTS       := residue_transfer inl spectrum wake residue
plots:
	tclsh scripts/plot_data.tcl $(MODEL_RUN) $(CONVERT_RUN) build/plots
	gnuplot -e "data='build/plots'" scripts/plots.gp
	@for plot in $(PLOTS); do \
	  size=$$(stat -c %s doc/img/$$plot.png) || exit 1; \
	  test $$size -lt 153600 || { echo "doc/img/$$plot.png is $$size bytes"; exit 1; }; \
	done

# everything CI runs
test: netlist rtl layout merged
	@echo "test: everything CI runs, measured at 33.2 minutes and 152.8 CPU-minutes on eight cores (commit ad34a50)"
	tclsh tests/run.tcl $(CONFIGS)

clean:
	rm -rf build

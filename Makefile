# kemrak build

.DELETE_ON_ERROR:
.SUFFIXES:
.SECONDARY:
SHELL := bash

CELLS := $(shell tclsh cells/table.tcl)
ifeq ($(strip $(CELLS)),)
$(error cells/ lists no cell)
endif

SOURCES := $(wildcard lib/*.tcl lib/*.sh tech/*.tcl cells/*.tcl)
LAYOUTS := $(CELLS:%=build/mag/%.mag)
NETLISTS := $(CELLS:%=build/spice/%.spice)
STREAMS := $(CELLS:%=build/gds/%.gds)
PYTHON_EXE ?= python3
LAYOUT_SCRIPTS := design/irnmc/layout.tcl $(wildcard design/irnmc/floorplan*.tcl design/irnmc/routes*.tcl)
SIZING := $(filter-out $(LAYOUT_SCRIPTS),$(wildcard design/irnmc/*.tcl design/irnmc/tables/*.txt))
ROLES := $(shell tclsh design/irnmc/roles.tcl)
ifeq ($(strip $(ROLES)),)
$(error design/irnmc/roles.tcl lists no role cell)
endif
ROLE_VIEWS := $(foreach cell,$(ROLES),build/mag/$(cell).mag build/xschem/$(cell).sym build/xschem/$(cell).sch)

.PHONY: all test tests signoff check-structure figures sizes tables mc-full clean
all: $(LAYOUTS) $(NETLISTS) $(STREAMS) build/irnmc/sizes.tcl build/spice/irnmc.spice build/spice/irnmc_core.spice \
    build/mag/irnmc_core.mag build/gds/irnmc_core.gds build/mag/irnmc.mag build/gds/irnmc.gds

# Draw one cell and its symbol and schematic
# Old views go first, so a refused parameter leaves none behind.
build/mag/%.mag build/xschem/%.sym build/xschem/%.sch &: $(SOURCES)
	@mkdir -p build/logs
	@rm -f build/mag/$*.mag build/mag/$*.block build/xschem/$*.sym build/xschem/$*.sch
	@echo "magic: $*"
	@lib/magic.sh cells/build.tcl build $* >build/logs/$*.magic.log 2>&1 \
	    || { grep -A8 '^error' build/logs/$*.magic.log >&2; exit 1; }

# Draw one amplifier role cell from the sizes
build/mag/irnmc_%.mag build/xschem/irnmc_%.sym build/xschem/irnmc_%.sch &: build/irnmc/sizes.tcl $(SOURCES) design/irnmc/roles.tcl design/irnmc/build_roles.tcl
	@mkdir -p build/logs
	@rm -f build/mag/irnmc_$*.mag build/mag/irnmc_$*.block build/xschem/irnmc_$*.sym build/xschem/irnmc_$*.sch
	@echo "magic: irnmc_$*"
	@lib/magic.sh design/irnmc/build_roles.tcl build build/irnmc/sizes.tcl irnmc_$* >build/logs/irnmc_$*.magic.log 2>&1 \
	    || { grep -A8 '^error' build/logs/irnmc_$*.magic.log >&2; exit 1; }

# Amplifier and first-stage schematics and symbols, beside the role cells' views
build/xschem/irnmc.sch build/xschem/irnmc_core.sch: build/xschem/%.sch: design/irnmc/%.sch
	@mkdir -p build/xschem
	@cp $< $@

build/xschem/irnmc.sym build/xschem/irnmc_core.sym: build/xschem/%.sym: design/irnmc/%.sym
	@mkdir -p build/xschem
	@cp $< $@

build/spice/irnmc_core.spice: $(ROLE_VIEWS)
build/spice/irnmc.spice: $(ROLE_VIEWS) build/xschem/irnmc_core.sch build/xschem/irnmc_core.sym

# First stage placed and routed from its floorplan and routing table
# The script deletes the old cell itself before it places anything.
CORE_CELLS := $(shell echo 'source design/irnmc/floorplan_core.tcl; foreach entry [concat {*}[dict get $$floorplan rows]] {if {$$entry ne "|"} {puts [lindex $$entry 1]}}' | tclsh)
ifeq ($(strip $(CORE_CELLS)),)
$(error design/irnmc/floorplan_core.tcl places no cell)
endif
CORE_INPUTS := $(CORE_CELLS:%=build/mag/%.mag) build/spice/irnmc_core.spice build/irnmc/sizes.tcl \
    design/irnmc/layout.tcl design/irnmc/floorplan_core.tcl design/irnmc/routes_core.tcl $(SOURCES)
build/mag/irnmc_core.mag build/mag/irnmc_core.block build/irnmc/irnmc_core.layout &: $(CORE_INPUTS)
	@mkdir -p build/logs build/irnmc
	@rm -f build/irnmc/irnmc_core.layout
	@echo "magic: irnmc_core"
	@lib/magic.sh design/irnmc/layout.tcl build build/irnmc/sizes.tcl build/spice/irnmc_core.spice design/irnmc/floorplan_core.tcl design/irnmc/routes_core.tcl >build/logs/irnmc_core.magic.log 2>&1 \
	    || { grep -A8 '^error' build/logs/irnmc_core.magic.log >&2; exit 1; }

# Whole amplifier placed and routed around the first stage
TOP_CELLS := $(shell echo 'source design/irnmc/floorplan.tcl; foreach entry [concat {*}[dict get $$floorplan rows] [list [dict get $$floorplan beside]]] {if {$$entry ne "|"} {puts [lindex $$entry 1]}}' | tclsh)
ifeq ($(strip $(TOP_CELLS)),)
$(error design/irnmc/floorplan.tcl places no cell)
endif
TOP_INPUTS := $(TOP_CELLS:%=build/mag/%.mag) build/mag/irnmc_core.block build/spice/irnmc.spice build/irnmc/sizes.tcl \
    design/irnmc/layout.tcl design/irnmc/floorplan.tcl design/irnmc/routes.tcl $(SOURCES)
build/mag/irnmc.mag build/irnmc/irnmc.layout &: $(TOP_INPUTS)
	@mkdir -p build/logs build/irnmc
	@rm -f build/irnmc/irnmc.layout
	@echo "magic: irnmc"
	@lib/magic.sh design/irnmc/layout.tcl build build/irnmc/sizes.tcl build/spice/irnmc.spice design/irnmc/floorplan.tcl design/irnmc/routes.tcl >build/logs/irnmc.magic.log 2>&1 \
	    || { grep -A8 '^error' build/logs/irnmc.magic.log >&2; exit 1; }

# Stream one layout to GDS
build/gds/%.gds: build/mag/%.mag
	@mkdir -p build/logs
	@lib/magic.sh lib/write_gds.tcl $< $@ >build/logs/$*.gds.log 2>&1 \
	    || { tail -n 5 build/logs/$*.gds.log >&2; exit 1; }

# Netlist one schematic
build/spice/%.spice: build/xschem/%.sch build/xschem/%.sym lib/netlist.sh
	@lib/netlist.sh $< $@

# Amplifier sizes from the design choices and the tables
# A predicted miss never stops this step; make sizes judges the sizes.
build/irnmc/sizes.tcl: $(SIZING)
	@mkdir -p build/irnmc
	@tclsh design/irnmc/size.tcl design/irnmc/choices.tcl design/irnmc/tables $@

# Amplifier figures predicted at every corner
sizes: build/irnmc/sizes.tcl
	@tclsh design/irnmc/predict.tcl build/irnmc/sizes.tcl signoff/irnmc.limits.toml

# gm/Id, mismatch and MiM tables, committed beside their generator
tables:
	@tclsh design/irnmc/tables.tcl design/irnmc/choices.tcl design/irnmc/tables build/irnmc/tables

# Mismatch Monte Carlo of the offset and yield benches, with its report
# The reader runs even when signoff exits non-zero over a voided run or a
# missed row, so the report names them; make still fails afterwards. The
# commit is taken before the run, as the tree may change while it runs.
MC_SAMPLES ?= 500
MC_CORNERS ?= tt,ss_1v62_125,ss_1v62_m40,ff_1v62_125
MC_JOBS ?= 2
mc-full: build/spice/irnmc.spice build/mag/irnmc.mag
	@rm -rf build/mc_full
	@mkdir -p build/mc_full
	@set -o pipefail; status=0; commit=$$(git describe --always --dirty) || exit 1; \
	run="signoff sim signoff/irnmc.toml offset yield --samples $(MC_SAMPLES) --corner $(MC_CORNERS) -j $(MC_JOBS) --out build/mc_full/run"; \
	echo "$$run"; \
	$$run | tee build/mc_full/sim.txt || status=$$?; \
	tclsh benches/irnmc/mc_full.tcl build/mc_full/sim.txt doc/reports/irnmc_mc_full.rst $$commit $$run || exit 1; \
	if [ $$status -ne 0 ]; then echo "mc-full: signoff sim exited $$status" >&2; fi; \
	exit $$status

# Project tests, then every sign-off
# The tests' closing line is repeated last, where CI reads it.
test: all
	@set -o pipefail; status=0; mkdir -p build/logs; \
	tclsh tests/run.tcl | tee build/logs/tests.txt || status=1; \
	$(MAKE) --no-print-directory check-structure || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; \
	echo "--- tests"; tail -n 1 build/logs/tests.txt; \
	exit $$status

tests: all
	@tclsh tests/run.tcl

# Each design's run keeps its own folder under build/signoff/
signoff: all
	@status=0; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/irnmc.toml || status=1; \
	exit $$status

# Guard rings and dummies of every cell, read from its GDS
check-structure: $(STREAMS) build/gds/irnmc_core.gds build/gds/irnmc.gds
	@$(PYTHON_EXE) check/structure.py $(STREAMS) build/gds/irnmc_core.gds build/gds/irnmc.gds

# Pictures for the user guide
FIGURES := mirror_medium pair_medium row_large caps_medium extreme_caps_facing irnmc_core irnmc
figures: $(FIGURES:%=build/gds/%.gds) build/spice/irnmc.spice
	@for cell in $(FIGURES); do \
	    $(PYTHON_EXE) doc/figures/render_cell.py build/gds/$$cell.gds doc/figures/$$cell.png || exit 1; \
	done
	@doc/figures/export_schematic.sh build/xschem/irnmc.sch doc/figures/irnmc_schematic.svg
	@tclsh benches/studies/irnmc_slew.tcl doc/reports/irnmc_slew.rst
	@tclsh doc/figures/plot_steps.tcl build/studies/irnmc_slew ss_1v62_125 doc/figures/irnmc_steps.svg

clean:
	rm -rf build

# Elramp: every view is built from source under build/; `make views` refreshes the
# committed LEF in lef/. `make test` runs the project's own tests and signoff.

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
# Any Python 3 serves the route planner; CI names the one with KLayout.
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF_CONFIG := signoff/elramp.toml
# Kit files that tech/elramp.tcl reads figures from
KIT_FILES := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef \
	$(PDK_ROOT)/sky130A/libs.tech/openlane/sky130_fd_sc_hd/tracks.info

# One layout file per cell: layout/elr_*.tcl.
CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/elr_*.tcl))
LAYOUT_LIB := tech/elramp.tcl layout/template.tcl layout/devices.tcl layout/pfal.tcl layout/xor2.tcl layout/lef_rewrite.tcl \
	layout/build.tcl $(KIT_FILES)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
# Each PFAL gate's correctness bench (architecture section 7.1), run by signoff, not by make.
GATES := $(filter elr_pfal_%,$(CELLS))
DECKS := $(GATES:elr_pfal_%=build/bench/correct_%.spice)
# Each gate's load deck (architecture section 6): one chain copy a load class, over the flips.
LOAD_DECKS := $(GATES:elr_pfal_%=build/bench/load_%.spice)
DECK_LIB := bench/gen_correct.tcl bench/de_bruijn.tcl bench/corners.tcl tech/elramp.tcl \
	signoff/elramp.limits.toml cells/elr_pfal_buf_1.v cells/elr_pfal_lvt_buf_1.v

# --- Slices ---
# Slice arrays (architecture section 7.2): rows of the built row cells with their own wiring,
# phase buses and supply straps, drawn by Magic from layout/slices/NAME.tcl into build/gds and
# build/lef. The rule is a pattern rule, so that it never becomes the default goal. A cell
# with no slice file falls through to the row cells' rule below.
SLICES := elr_mul2x2
SLICE_GDS := $(SLICES:%=build/gds/%.gds)
SLICE_LEF := $(SLICES:%=build/lef/%.lef)
SLICE_LIB := tech/elramp.tcl layout/template.tcl layout/devices.tcl layout/lef_rewrite.tcl \
	layout/slices/array.tcl layout/slices/build.tcl $(KIT_FILES)
# The row cells that the slices place, read from their built GDS
SLICE_CELLS := elr_tap_2 elr_fill_1 elr_fill_2 elr_pfal_and2_1 elr_pfal_buf_1 elr_pfal_xor2_1 \
	elr_pfal_lvt_and2_1 elr_pfal_lvt_buf_1 elr_pfal_lvt_xor2_1

build/gds/%.gds build/lef/%.lef: layout/slices/%.tcl cells/%.spice $(SLICE_LIB) $(SLICE_CELLS:%=build/gds/%.gds)
	@mkdir -p build/log
	ELR_SLICE=$* ELR_BUILD=build magic -dnull -noconsole -rcfile $(MAGICRC) layout/slices/build.tcl < /dev/null \
		> build/log/$*.magic.log 2>&1 || { tail -20 build/log/$*.magic.log; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

# The route block of each slice file, planned by layout/slices/plan from the rows, the
# schematic, the cells' LEF and their built GDS. `make slice-routes` rewrites the committed
# files; `make` plans them again into build/slices/ for signoff's rebuilt check (about 15 s).
SLICE_PLANNER := $(wildcard layout/slices/plan/*.py) layout/slices/plan/values.tcl
# A slice's planner options, where the default seed leaves conflicts
PLAN_OPTIONS_elr_mul2x2 := --seed 9
.PHONY: slice-routes
slice-routes: $(SLICE_PLANNER) $(SLICE_CELLS:%=build/gds/%.gds)
	$(foreach slice,$(SLICES),$(PYTHON_EXE) layout/slices/plan/plan_routes.py $(slice) $(PLAN_OPTIONS_$(slice)) &&) true
SLICE_PLANS := $(SLICES:%=build/slices/%.tcl)
build/slices/%.tcl: layout/slices/%.tcl cells/%.spice $(SLICE_PLANNER) $(SLICE_CELLS:%=build/gds/%.gds) $(wildcard lef/*.lef)
	@mkdir -p build/slices
	$(PYTHON_EXE) layout/slices/plan/plan_routes.py $* $(PLAN_OPTIONS_$*) --output $@
# --- end of Slices ---

.PHONY: all layout extract extract-slices decks block phase-check views vectors loads leakage test own-tests signoff pending clean

all: layout extract decks build/vectors/logic_vectors.toml $(SLICE_PLANS) block phase-check

layout: $(GDS) $(LEF) $(SLICE_GDS) $(SLICE_LEF)

# Magic paints, labels and writes GDS and LEF of one cell; its log stays in build/log.
build/gds/%.gds build/lef/%.lef: layout/%.tcl $(LAYOUT_LIB)
	@mkdir -p build/log
	ELR_CELL=$* ELR_BUILD=build magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl < /dev/null \
		> build/log/$*.magic.log 2>&1 || { tail -20 build/log/$*.magic.log; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

# signoff's own extraction: the netlists that benches and characterisation simulate.
extract: $(EXTRACTED)
$(EXTRACTED) &: $(GDS) $(CELLS:%=cells/%.spice) $(SIGNOFF_CONFIG)
	@mkdir -p build/log
	signoff extract $(SIGNOFF_CONFIG) $(CELLS) > build/log/extract.log 2>&1 || { tail -20 build/log/extract.log; exit 1; }
	@for f in $(EXTRACTED); do test -s $$f || { echo "missing $$f"; exit 1; }; done

# The slice's extracted netlist, for the load check by hand; signoff extracts its own.
extract-slices: build/extracted/elr_mul2x2.spice
build/extracted/elr_mul2x2.spice: build/gds/elr_mul2x2.gds cells/elr_mul2x2.spice $(EXTRACTED)
	signoff extract $(SIGNOFF_CONFIG) elr_mul2x2 > build/log/extract_slices.log 2>&1 || { tail -20 build/log/extract_slices.log; exit 1; }
	@test -s $@

# The deck, the Verilog testbench and the expected outputs (iverilog on the models) of a gate.
# The chain deck drives the gate from a third buffer, over every triple, and the mismatch deck
# over the de Bruijn order and the flips (elr_pfal_xor2_1 only).
CHAIN_DECKS := build/bench/chain_xor2_1.spice build/bench/mismatch_xor2_1.spice
decks: $(DECKS) $(LOAD_DECKS) $(CHAIN_DECKS) build/bench/correct_mul2x2.spice
build/bench/correct_%.spice: cells/elr_pfal_%.v $(DECK_LIB)
	@mkdir -p build/bench
	tclsh bench/gen_correct.tcl build/bench elr_pfal_$*
build/bench/load_%.spice: cells/elr_pfal_%.v $(DECK_LIB)
	@mkdir -p build/bench
	tclsh bench/gen_correct.tcl build/bench elr_pfal_$* --bench load
build/bench/chain_%.spice: cells/elr_pfal_%.v $(DECK_LIB)
	@mkdir -p build/bench
	tclsh bench/gen_correct.tcl build/bench elr_pfal_$* --bench chain
build/bench/mismatch_%.spice: cells/elr_pfal_%.v $(DECK_LIB)
	@mkdir -p build/bench
	tclsh bench/gen_correct.tcl build/bench elr_pfal_$* --bench mismatch

# The slice's bench (architecture section 7.2): inputs read on PHI1, products on PHI2.
build/bench/correct_mul2x2.spice: bench/gen_slice.tcl cells/elr_mul2x2.v block/mul2x2_port_phases.txt $(DECK_LIB)
	@mkdir -p build/bench
	tclsh bench/gen_slice.tcl build/bench correct_mul2x2 elr_mul2x2 --phases block/mul2x2_port_phases.txt --latency 2

# signoff's logic vectors of every gate, from its model's port list and the de Bruijn order;
# signoff's rebuilt check compares them with the committed signoff/logic_vectors.toml.
build/vectors/logic_vectors.toml: bench/logic_vectors.tcl bench/de_bruijn.tcl bench/gen_correct.tcl $(GATES:%=cells/%.v)
	@mkdir -p $(@D)
	tclsh bench/logic_vectors.tcl $@

# Load limits (architecture section 6), not part of `make` or CI: one sweep per gate, corner,
# frequency and load class, each in its own folder with one ngspice session (make -j N loads).
# bench/load_limits.tcl then writes tech/load_limits.txt and docs/loads.md's tables.
LOAD_JOBS = $(shell tclsh bench/load_limits.tcl jobs)
LOAD_LIB := bench/load_sweep.tcl $(DECK_LIB) bench/judge_correct.tcl $(GATES:%=cells/%.v)
loads: $(EXTRACTED) $(LOAD_JOBS)
build/loads/%/result.txt: $(EXTRACTED) $(LOAD_LIB)
	@mkdir -p $(@D)
	tclsh bench/load_sweep.tcl $(@D) $(subst -, ,$(subst /, ,$*)) > $(@D)/sweep.log 2>&1 || { tail -5 $(@D)/sweep.log; exit 1; }

# Hold leakage at tt, not part of `make` or CI: a deck per gate of both families, each in
# build/leakage/CELL, and the figures in build/leakage/leakage.txt (about 20 s on 2 cores).
leakage: $(EXTRACTED)
	@mkdir -p build/leakage
	tclsh bench/leakage_hold.tcl build/leakage

# The routed block (architecture section 8): OpenROAD stages, each reading the one before
# from build/block/ (one thread, so that a run repeats exactly), then Magic writes the GDS
# with the cells' own GDS in it. Each stage's log stays in build/block/.
BLOCK_DIR := build/block
BLOCK_LIB := block/block_lib.tcl block/rails.tcl block/phase_buses.tcl tech/elramp.tcl $(KIT_FILES)
OPENROAD := openroad -no_init -threads 1 -exit
block_stage = $(OPENROAD) block/$(1).tcl > $(BLOCK_DIR)/$(1).log 2>&1 || { tail -20 $(BLOCK_DIR)/$(1).log; exit 1; }

block: $(BLOCK_DIR)/6_final.gds $(BLOCK_DIR)/report.txt

$(BLOCK_DIR)/2_floorplan.odb: block/floorplan.tcl block/mul2x2.v $(BLOCK_LIB) $(wildcard lef/*.lef) tech/elr_site.lef
	@mkdir -p $(BLOCK_DIR)
	$(call block_stage,floorplan)
$(BLOCK_DIR)/3_place.odb: block/place.tcl $(BLOCK_DIR)/2_floorplan.odb $(BLOCK_LIB)
	$(call block_stage,place)
$(BLOCK_DIR)/6_final.odb: block/route.tcl $(BLOCK_DIR)/3_place.odb $(BLOCK_LIB)
	$(call block_stage,route)
$(BLOCK_DIR)/report.txt: block/report.tcl $(BLOCK_DIR)/6_final.odb $(BLOCK_LIB)
	$(call block_stage,report)
$(BLOCK_DIR)/6_final.gds: block/gds.tcl $(BLOCK_DIR)/6_final.odb $(GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) block/gds.tcl < /dev/null > $(BLOCK_DIR)/gds.log 2>&1 \
		|| { tail -20 $(BLOCK_DIR)/gds.log; exit 1; }
	@test -s $@

# Requirement R18 on the routed block and on the slice's netlist (linked, not placed): every
# gate fed only from the phase before its own.
phase-check: $(BLOCK_DIR)/6_final.odb block/phase_check.tcl block/mul2x2_port_phases.txt block/netlist_odb.tcl
	ELR_ODB=$(BLOCK_DIR)/6_final.odb ELR_PORT_PHASES=block/mul2x2_port_phases.txt $(OPENROAD) block/phase_check.tcl
	@mkdir -p build/slices
	ELR_VERILOG=block/mul2x2.v ELR_TOP=mul2x2 ELR_ODB=build/slices/mul2x2_netlist.odb $(OPENROAD) block/netlist_odb.tcl \
		> build/slices/mul2x2_netlist.log 2>&1 || { tail -20 build/slices/mul2x2_netlist.log; exit 1; }
	ELR_ODB=build/slices/mul2x2_netlist.odb ELR_PORT_PHASES=block/mul2x2_port_phases.txt $(OPENROAD) block/phase_check.tcl

# The committed LEF views, compared with fresh ones by signoff's rebuilt check.
views: $(LEF) $(SLICE_LEF)
	cp $(LEF) $(SLICE_LEF) lef/

# The committed logic vectors that signoff/elramp.toml includes.
vectors: build/vectors/logic_vectors.toml
	cp $< signoff/logic_vectors.toml

own-tests: all
	tclsh tests/all.tcl

signoff: all
	signoff run $(SIGNOFF_CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@sed -e '/^\s*$$/d' -e '/^#/d' -e 's/^/  /' signoff/pending

# Own tests first, then the whole sign-off, then the open items. The last line counts both:
# the own tests' cases plus signoff's verdict as one more (SIGNOFF PASS, or SIGNOFF OPEN with
# every failing item pending, passes; anything else fails); tests/total.tcl writes it.
test: all
	@mkdir -p build/log; \
	tclsh tests/all.tcl 2>&1 | tee build/log/own-tests.log; \
	signoff run $(SIGNOFF_CONFIG) 2>&1 | tee build/log/signoff.log; \
	signoff_exit=$${PIPESTATUS[0]}; \
	$(MAKE) --no-print-directory pending; \
	tclsh tests/total.tcl build/log/own-tests.log build/log/signoff.log $$signoff_exit

clean:
	rm -rf build

# emsoma: build, sign off and characterise every block; test everything.
#   make        main job: layouts, DRC, LVS, extraction, benches, summary, datasheets
#   make test   the same plus planted faults and generator tests; ends "N passed, N failed"
#   make help   list the targets
SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c
TOP         := $(abspath .)
BUILD       := $(TOP)/build
LIB_DIR     := $(TOP)/lib/emsoma
FLOW_DIR    := $(TOP)/flow
BLOCKS_DIR  := $(TOP)/blocks
CASES_DIR   := $(TOP)/tests/cases
LIB_SRC     := $(wildcard $(LIB_DIR)/*.tcl)
FLOW_SRC    := $(FLOW_DIR)/flow.tcl $(FLOW_DIR)/common.tcl $(FLOW_DIR)/magic_draw.tcl $(FLOW_DIR)/magic_fault.tcl $(FLOW_DIR)/gds_fix.py $(FLOW_DIR)/pex_rppd.tcl
FLOW        := tclsh $(FLOW_DIR)/flow.tcl
NPROC       ?= $(shell nproc 2>/dev/null || echo 2)
export PDK  := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= $(shell command -v python3)
export EMSOMA_JOBS := $(NPROC)

.DEFAULT_GOAL := all
.PHONY: all test help env-check units layout klayout-drc klayout-lvs structure magic-pex \
        benches check faults generator-tests datasheets signoff clean FORCE bench klayout-fill tile-faults analysis-bias analysis timing

all: env-check ## main job: every block drawn, signed off, characterised; summary and datasheets
	$(MAKE) analysis
	$(MAKE) -j$(NPROC) units
	$(MAKE) -j$(NPROC) signoff
	$(MAKE) check
	$(MAKE) analysis-bias
	$(MAKE) datasheets

test: env-check ## everything 'all' does (benches in their short CI form), plus planted faults and generator tests; prints N passed, N failed
	$(MAKE) $(BUILD)/results/analysis.tsv
	$(MAKE) -j$(NPROC) units
	@# keep going past a failing step: the tally below counts what is missing as failed
	EMSOMA_SHORT=1 $(MAKE) -k -j$(NPROC) signoff faults generator-tests || echo "make test: some steps failed (see above)"
	tclsh $(FLOW_DIR)/run_tests.tcl

help: ## list the targets
	@grep -hE '^[a-zA-Z_-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 20

env-check: ## check tools, kit and packages; install what can be installed
	@$(FLOW_DIR)/env_check.sh

units: ## scan case and fault files into build/units.mk
	@mkdir -p $(BUILD)
	$(FLOW) units

-include $(BUILD)/units.mk

# benches rerun when the mode changes (short CI form under make test, full under make)
BENCH_MODE := $(if $(EMSOMA_SHORT),short,full)
$(BUILD)/bench-mode: FORCE
	@mkdir -p $(BUILD); echo $(BENCH_MODE) | cmp -s - $@ || echo $(BENCH_MODE) > $@
FORCE:

# hand analysis of the adder (issue 4): ngspice operating points of the kit's
# devices, the thesis' equations; its key figures are result rows that the
# adder bench compares with simulation (so the bench waits for it)
ANALYSIS_TSV := $(BUILD)/results/analysis.tsv
analysis: $(ANALYSIS_TSV) ## hand analysis of the adder: build/results/analysis.tsv, analysis/REPORT.md (with the simulation once the benches ran)
	tclsh $(TOP)/analysis/report.tcl
$(ANALYSIS_TSV): $(TOP)/analysis/adder_hand.tcl $(wildcard $(BLOCKS_DIR)/adder/*.sch) $(FLOW_DIR)/bench.tcl
	tclsh $(TOP)/analysis/adder_hand.tcl
# (its schematic faults, tests/cases/schfaults_adder.tcl, are a dependency from build/units.mk)
$(BUILD)/results/adder.bench.tsv: $(ANALYSIS_TSV)

layout: $(UNIT_GDS) ## draw every cell (and planted fault) in Magic, write GDS

$(BUILD)/results/drc.stamp: $(UNIT_GDS) $(FLOW_DIR)/drc_tile.py $(FLOW_DIR)/drc_split.py
	$(FLOW) drc $(DRC_UNITS)
	@touch $@
klayout-drc: $(BUILD)/results/drc.stamp ## one KLayout DRC run (kit full deck) over all cells

klayout-lvs: $(foreach u,$(ALL_UNITS),$(BUILD)/results/$(u).lvs.tsv) ## KLayout LVS of every cell

structure: $(foreach u,$(ALL_UNITS),$(BUILD)/results/$(u).structure.tsv) ## guard-ring structure checks

magic-pex: $(PEX_NETLISTS) ## Magic extraction (with parasitic C) of every good cell

benches: $(BENCH_RESULTS) ## ngspice benches on schematic and extracted netlists

# Finished tile (issue 7): fill.py, then the kit DRC with density, on TILE_CELL
# from TILE_GDS (default: adder_top, the central block). The planted tile faults
# run on a small stand-in (tests/cases/tile_standin.tcl): the same checks, cheaper.
TILE_CELL   ?= adder_top
TILE_GDS    ?= $(BUILD)/units/$(TILE_CELL)/layout/$(TILE_CELL).gds
TILE_SRC    := $(FLOW_DIR)/fill.py $(FLOW_DIR)/tile_result.py $(FLOW_DIR)/flow.tcl
$(BUILD)/tile/tile_standin/src/tile_standin.gds: $(CASES_DIR)/tile_standin.tcl $(LIB_SRC) $(FLOW_SRC)
	$(FLOW) tiledraw $< tile_standin $(dir $@)
$(BUILD)/results/$(TILE_CELL).tile.tsv: $(TILE_GDS) $(TILE_SRC)
	$(FLOW) tile $(TILE_CELL) $(TILE_GDS) $(BUILD)/tile/$(TILE_CELL)/fill
klayout-fill: $(BUILD)/results/$(TILE_CELL).tile.tsv ## finished tile: fill + kit DRC with density (TILE_CELL=, TILE_GDS=)

# planted tile faults, one target each (tests/cases/tile_faults.tcl)
TILE_FAULTS := $(shell sed -n 's/^tile_fault \([A-Za-z0-9_]*\).*/\1/p' $(CASES_DIR)/tile_faults.tcl)
$(foreach f,$(TILE_FAULTS),$(BUILD)/results/$(f).tile.tsv): $(BUILD)/results/%.tile.tsv: \
        $(CASES_DIR)/tile_faults.tcl $(BUILD)/tile/tile_standin/src/tile_standin.gds $(TILE_SRC)
	$(FLOW) tilefaults $< $*
tile-faults: $(foreach f,$(TILE_FAULTS),$(BUILD)/results/$(f).tile.tsv) ## planted faults on the finished stand-in tile (fill keep-out, no fill, resistor halo)

signoff: layout klayout-drc klayout-lvs structure magic-pex benches klayout-fill

faults: klayout-drc benches tile-faults $(foreach u,$(FAULT_UNITS),$(BUILD)/results/$(u).lvs.tsv $(BUILD)/results/$(u).structure.tsv) ## planted faults through the same checks

generator-tests: $(BUILD)/results/generator.tests.tsv ## bad-parameter errors of every generator

$(BUILD)/results/generator.tests.tsv: $(CASES_DIR)/generator_errors.tcl $(LIB_SRC) $(FLOW_DIR)/magic_gentest.tcl
	$(FLOW) gentest $<

check: ## specification checker: build/summary.tsv from every block's spec.yaml
	tclsh $(FLOW_DIR)/spec_check.tcl

analysis-bias: ## hand analysis of the bias reference -> analysis/BIAS-REPORT.md (with the bench's figures beside)
	EMSOMA_TOP=$(TOP) tclsh $(TOP)/analysis/bias.tcl $(TOP)/analysis/BIAS-REPORT.md

datasheets: ## write blocks/*/datasheet.md (and pictures) from the summary and the benches
	@for d in $(BLOCKS_DIR)/*/datasheet.tcl; do EMSOMA_TOP=$(TOP) tclsh $$d || exit 1; done
	tclsh $(TOP)/analysis/report.tcl

bench: ## time every generator's drawing (single devices against the kit's Magic generators) and the sign-off steps of one cell per generator; prints ratios
	tclsh $(FLOW_DIR)/benchmark.tcl

clean: ## remove the build folder
	rm -rf $(BUILD)

timing: ## shares of the last run's wall time by step (from build/timing.tsv)
	@tclsh $(FLOW_DIR)/timing.tcl

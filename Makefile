# Kenmatch: analog CAM (nearest match, WTA) on IHP SG13G2, 3.3 V.
# One Makefile; targets named after flow steps. `make help` lists them.
export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
TCLSH  ?= tclsh
BUILD  := build
VENV   := .venv

JOBS   ?= $(shell nproc)
N      ?= 40
CORNERS_FULL := $(foreach m,tt ss ff sf fs,$(foreach c,typ bcs wcs,$(foreach t,-40 27 85,mos_$(m).cap_$(c).$(t))))

.PHONY: help setup devchar sizing spec test unit sizing-check schematics cells-check sim sim-test mc datasheet clean

help: ## list the targets
	@grep -hE '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  make %-14s %s\n", $$1, $$2}'

setup: ## check the tools, create the CACE venv (.venv)
	@$(TCLSH) scripts/check_tools.tcl
	@test -x $(VENV)/bin/cace || { python3 -m venv $(VENV) && $(VENV)/bin/pip install -q cace; }
	@$(VENV)/bin/python -c 'import cace' && echo "setup: CACE venv ready"
	@mkdir -p $(BUILD)

devchar: ## measure device data with ngspice -> sizing/devdata.tcl
	$(TCLSH) sizing/devchar.tcl -out sizing/devdata.tcl -work $(BUILD)/devchar

sizing: ## hand analysis: print every size, equation, margin; write sizes.tcl, docs/sizing.md
	$(TCLSH) sizing/hand.tcl -dev sizing/devdata.tcl -sizes sizing/sizes.tcl -doc docs/sizing.md

spec: ## print the specification table
	@$(TCLSH) scripts/spec_table.tcl spec/spec.tcl

unit: ## tcltest unit tests of the scripts
	$(TCLSH) tests/unit/all.tcl

sizing-check: ## re-measure devices and redo the hand analysis; committed files must agree
	@mkdir -p $(BUILD)
	$(TCLSH) sizing/devchar.tcl -out $(BUILD)/devdata.tcl -work $(BUILD)/devchar
	$(TCLSH) scripts/cmp_tcldata.tcl sizing/devdata.tcl $(BUILD)/devdata.tcl 0.02
	$(TCLSH) sizing/hand.tcl -dev $(BUILD)/devdata.tcl -sizes $(BUILD)/sizes.tcl -doc $(BUILD)/sizing.md -quiet
	$(TCLSH) scripts/cmp_tcldata.tcl sizing/sizes.tcl $(BUILD)/sizes.tcl 0.02

schematics: ## xschem schematics and symbols from xschem/cells.tcl and sizes.tcl
	$(TCLSH) scripts/gen_cells.tcl

cells-check: ## the committed .sch/.sym are current and netlist to cells.tcl
	@mkdir -p $(BUILD)/cells-gen
	$(TCLSH) scripts/gen_cells.tcl -out $(BUILD)/cells-gen > /dev/null
	@for f in xschem/*.sch xschem/*.sym; do cmp -s $$f $(BUILD)/cells-gen/$$(basename $$f) || { echo "cells-check: $$f is stale (make schematics)"; exit 1; }; done
	$(TCLSH) scripts/check_cells.tcl

sim: ## fallback runner: every cell bench over the full corner grid -> results/sim
	$(TCLSH) scripts/run_bench.tcl -bench store_droop -corners "$(CORNERS_FULL)" -results results/sim -jobs $(JOBS)
	$(TCLSH) scripts/run_bench.tcl -bench absdiff_transfer -corners "$(CORNERS_FULL)" -results results/sim -jobs $(JOBS)
	$(TCLSH) scripts/run_bench.tcl -bench absdiff_resolution -corners "$(CORNERS_FULL)" -results results/sim -jobs $(JOBS)
	-$(TCLSH) scripts/spec_check.tcl -spec spec/spec.tcl -results results/sim -netlist schematic -corners "mos_tt.cap_typ.27 $(CORNERS_FULL)" -rows "range nonlinearity asymmetry resolution droop"

sim-test: ## CI short form of the cell benches: 3 corners, spec check, planted faults
	$(TCLSH) scripts/ci_sim.tcl -results results/ci -jobs $(JOBS)

mc: ## Monte Carlo (N samples, fixed seed) of the differencing cell at tt
	$(TCLSH) scripts/run_bench.tcl -bench absdiff_transfer -corners mc$(N).mos_tt.cap_typ.27 -results results/mc -jobs $(JOBS)
	$(TCLSH) scripts/run_bench.tcl -bench absdiff_resolution -corners mc$(N).mos_tt.cap_typ.27 -results results/mc -jobs $(JOBS)
	-$(TCLSH) scripts/spec_check.tcl -spec spec/spec.tcl -results results/mc -netlist schematic -corners mc$(N).mos_tt.cap_typ.27 -rows "asymmetry resolution"

test: ## CI short form: unit tests, device re-measurement, sizing and schematic drift, cell benches
	@mkdir -p $(BUILD)
	@$(TCLSH) scripts/run_steps.tcl unit sizing-check cells-check sim-test

datasheet: ## main job: sizing, specification table, cell benches over the full grid
	@$(MAKE) --no-print-directory sizing spec sim

clean: ## remove generated products
	rm -rf $(BUILD) results

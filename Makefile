# Kenmatch: analog CAM (nearest match, WTA) on IHP SG13G2, 3.3 V.
# One Makefile; targets named after flow steps. `make help` lists them.
export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
TCLSH  ?= tclsh
BUILD  := build
VENV   := .venv

.PHONY: help setup devchar sizing spec test unit sizing-check datasheet clean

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

test: ## CI short form: unit tests, device re-measurement, sizing drift check
	@mkdir -p $(BUILD)
	@$(TCLSH) scripts/run_steps.tcl unit sizing-check

datasheet: ## main job (milestone 1: sizing summary and specification table)
	@$(MAKE) --no-print-directory sizing spec

clean: ## remove generated products
	rm -rf $(BUILD) results

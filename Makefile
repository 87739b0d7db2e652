# Kenmatch: analog CAM (nearest match, WTA) on IHP SG13G2, 3.3 V.
# One Makefile; targets named after flow steps. `make help` lists them.
TCLSH  ?= tclsh
# the kit (spec/spec.tcl conditions): PDK unset takes its name; another PDK, or a PDK_ROOT
# without the kit, stops every target here with one line (scripts/kit.tcl)
export PDK_ROOT ?= /opt/pdk
KIT_CHECK := $(shell $(TCLSH) scripts/kit.tcl 2>&1)
ifneq ($(word 1,$(KIT_CHECK)),ok)
$(error $(KIT_CHECK))
endif
export PDK := $(word 2,$(KIT_CHECK))
BUILD  := build
VENV   := .venv

JOBS   ?= $(shell nproc)
# the corner grid, the CI corners and the Monte Carlo count/corner: spec/spec.tcl's conditions
CORNERS_FULL := $(shell $(TCLSH) scripts/spec_cond.tcl grid)
CORNERS_CI   := $(shell $(TCLSH) scripts/spec_cond.tcl ci_corners)
MC_CORNER    := $(shell $(TCLSH) scripts/spec_cond.tcl mc_corner)
MC_SAMPLES   := $(shell $(TCLSH) scripts/spec_cond.tcl mc_samples)
ifeq ($(CORNERS_FULL),)
$(error no corner grid from spec/spec.tcl's conditions (tclsh scripts/spec_cond.tcl grid))
endif
N      ?= $(MC_SAMPLES)

.PHONY: help setup devchar sizing spec test unit edges coverage open-list release sizing-check schematics cells-check sim sim-test mc datasheet datasheet-doc clean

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
	KENMATCH_RUN=sizing $(TCLSH) sizing/hand.tcl -dev sizing/devdata.tcl -sizes sizing/sizes.tcl -doc docs/sizing.md

spec: ## print the specification table
	@$(TCLSH) scripts/spec_table.tcl spec/spec.tcl

unit: ## tcltest unit tests of the scripts
	$(TCLSH) tests/unit/all.tcl

edges: ## every figure gate just inside and just past its limit (spec rows by operator and scope, MC yield, malformed figures, open list, cross-view, independent check), each case by name
	$(TCLSH) scripts/edges.tcl

sizing-check: ## re-measure devices and redo the hand analysis; committed files must agree
	@mkdir -p $(BUILD)
	$(TCLSH) sizing/devchar.tcl -out $(BUILD)/devdata.tcl -work $(BUILD)/devchar
	$(TCLSH) scripts/cmp_tcldata.tcl sizing/devdata.tcl $(BUILD)/devdata.tcl 0.02
	$(TCLSH) sizing/hand.tcl -dev $(BUILD)/devdata.tcl -sizes $(BUILD)/sizes.tcl -doc $(BUILD)/sizing.md -quiet
	$(TCLSH) scripts/cmp_tcldata.tcl sizing/sizes.tcl $(BUILD)/sizes.tcl 0.02
	$(TCLSH) scripts/cmp_tcldata.tcl sizing/v2_estimates.tcl $(BUILD)/v2_estimates.tcl 0.02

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
	$(TCLSH) scripts/spec_check.tcl -spec spec/spec.tcl -results results/sim -netlist schematic -run sim -corners "mos_tt.cap_typ.27 $(CORNERS_FULL)" -rows "range nonlinearity asymmetry resolution droop"

sim-test: ## CI short form of the cell benches: 3 corners, spec check, planted faults
	$(TCLSH) scripts/ci_sim.tcl -results results/ci -jobs $(JOBS)

# the patterns CI runs through the transistor array (array-test) and both views (views-ci):
# at typical (two at least; views-ci compares these) and at each CI extreme (one at least)
ARRAY_CI_CASES   ?= near20all_03 exact_01
ARRAY_CI_CASES_X ?= near20all_03
# the write-and-read test in make array (~25 min of one core per written case)
ARRAY_WRITE_CASES ?= near20all_03 near20_01
array-test: ## CI: WTA resolution inside its budget (3 corners) + MC40, the 8x4 array on the CI patterns at 3 corners (winner, decision), word current at 3 corners with its independent check, planted WTA fault
	KENMATCH_RUN=test $(TCLSH) scripts/ci_array.tcl -results results/ci_array -jobs $(JOBS) -cases_tt "$(ARRAY_CI_CASES)" -cases_x "$(ARRAY_CI_CASES_X)"

array: ## every pattern of tests/cases through the 8x4 array at the three CI corners, the write-and-read test, the word current, WTA over the full grid -> results/sim; spec check and the array's criteria
	$(TCLSH) scripts/run_bench.tcl -bench wta_resolution -corners "$(CORNERS_FULL)" -results results/sim -jobs $(JOBS)
	$(TCLSH) scripts/run_bench.tcl -bench search_timing -corners "$(CORNERS_CI)" -points all -results results/sim -jobs $(JOBS)
	$(TCLSH) scripts/run_bench.tcl -bench array_write -corners $(firstword $(CORNERS_CI)) -points "$(ARRAY_WRITE_CASES)" -results results/sim -jobs $(JOBS)
	$(TCLSH) scripts/run_bench.tcl -bench word_current -corners "$(CORNERS_CI)" -results results/sim -jobs $(JOBS)
	@err=0; $(TCLSH) scripts/spec_check.tcl -spec spec/spec.tcl -results results/sim -netlist schematic -run array -corners "$(firstword $(CORNERS_CI)) $(CORNERS_FULL)" -figures wta_margin_mV || err=1; \
	$(TCLSH) scripts/spec_check.tcl -spec spec/spec.tcl -results results/sim -netlist schematic -run array -corners "$(CORNERS_CI)" -rows "decision current" || err=1; \
	KENMATCH_RUN=array $(TCLSH) scripts/array_check.tcl -results results/sim || err=1; exit $$err

mc: ## Monte Carlo (N samples, fixed seed) of the differencing cell and the WTA at tt
	$(TCLSH) scripts/run_bench.tcl -bench absdiff_transfer -corners mc$(N).$(MC_CORNER) -results results/mc -jobs $(JOBS)
	$(TCLSH) scripts/run_bench.tcl -bench absdiff_resolution -corners mc$(N).$(MC_CORNER) -results results/mc -jobs $(JOBS)
	$(TCLSH) scripts/run_bench.tcl -bench wta_resolution -corners mc$(N).$(MC_CORNER) -results results/mc -jobs $(JOBS)
	$(TCLSH) scripts/spec_check.tcl -spec spec/spec.tcl -results results/mc -netlist schematic -run mc -corners mc$(N).$(MC_CORNER) -mc mc$(N).$(MC_CORNER) -figures "asym_mV resolved_mV wta_yield_pct"

test: ## CI: unit tests, device re-measurement, sizing/schematic/datasheet drift, element v2 prototype (typical, planted C1 fault), layout packing data, CACE smoke, layout DRC/LVS, LEF check, extracted re-simulation, layout faults, cell, WTA, array and current benches + MC, cross-view check, coverage of every spec row; ends with the open list
	@mkdir -p $(BUILD)
	@KENMATCH_RUN=test $(TCLSH) scripts/run_steps.tcl unit edges sizing-check proto-ci cells-check cace-check cace-smoke layout packing-check drc lvs lef pex-sim layout-faults guardring sim-test array-test views-ci va-check-ci coverage

coverage: ## every spec row and figure judged in this `make test` run (build/ledger.txt) in its views at the CI corners, or on the open list
	@$(TCLSH) scripts/open_list.tcl coverage -ledger $(BUILD)/ledger.txt -run test

open-list: ## print the open list (spec/open.tcl): every figure not yet met
	@$(TCLSH) scripts/open_list.tcl print

release: ## tag a release: refused (exit 1, naming the rows) while spec/open.tcl holds a row, or the tree is not clean
	@$(TCLSH) scripts/open_list.tcl release
	@git diff --quiet HEAD || { echo "release: the tree has uncommitted changes"; exit 1; }
	@test -n "$(VERSION)" || { echo "release: give VERSION=x.y"; exit 1; }
	git tag -a v$(VERSION) -m "Kenmatch v$(VERSION)"

datasheet: ## main job: sizing, specification table, CACE datasheets over the full grid, Monte Carlo, WTA and array patterns, extracted re-simulation -> docs/datasheet.md
	@$(MAKE) --no-print-directory sizing spec cace mc array pex-sim datasheet-doc

datasheet-doc: ## docs/datasheet.md from the results files present (no simulation)
	$(TCLSH) scripts/datasheet.tcl -results "results/sim results/cace results/mc results/pex"

clean: ## remove generated products
	rm -rf $(BUILD) results

# ---- CACE datasheets (issue 3): cace/store.yaml, cace/absdiff.yaml, generated by
# scripts/gen_cace.tcl from spec/spec.tcl (limits) and sizing/sizes.tcl (bench quantities).
# CACE_CORNERS=full runs the datasheets over their 45-corner grid; CACE_CORNERS=short (typical
# and the two extremes) or a list of corner labels runs one generated datasheet per corner
# (build/cace/q/<corner>). Results -> results/cace, then the spec check.
# One folder per worker: a quick run's corner has all of its own under build/cace/q/<corner>
# (datasheets, netlists, CACE runs, xschem libraries lib_<cell>, spiceinit: CACE_RUN's 5th
# argument); CACE runs each of its parallel simulations (-j) in its own run_<n> folder.
CACE_CORNERS ?= full
CACE_SHORT   := $(CORNERS_CI)
CACE_LIST    := $(if $(filter full,$(CACE_CORNERS)),,$(if $(filter short,$(CACE_CORNERS)),$(CACE_SHORT),$(CACE_CORNERS)))
CACE_CELLS   ?= store absdiff
CACE_ROWS    ?= nonlinearity asymmetry droop
CACE_RUN      = XSCHEM_USER_LIBRARY_PATH=$(5)/lib_$(1) $(VENV)/bin/cace $(2) -s schematic --no-progress-bar -j $(JOBS) > $(3) 2>&1; \
	r=$$?; echo "cace: $(1) $(4): exit $$r ($$(($$(date +%s)-t0)) s, log $(3))"; [ $$r -le 2 ] || err=1

.PHONY: cace cace-check cace-smoke patterns
cace: ## CACE datasheets of store and absdiff (CACE_CORNERS=full|short|labels) -> results/cace, spec check
	@test -x $(VENV)/bin/cace || { echo "cace: no $(VENV)/bin/cace (make setup)"; exit 1; }
	@$(TCLSH) scripts/gen_cace.tcl
	@rm -rf results/cace; mkdir -p results/cace
ifeq ($(CACE_LIST),)
	@err=0; for c in $(CACE_CELLS); do t0=$$(date +%s); \
	  $(call CACE_RUN,$$c,cace/$$c.yaml,$(BUILD)/cace/$$c.log,full grid,$(CURDIR)/$(BUILD)/cace); done; \
	$(TCLSH) scripts/cace_results.tcl -runs "$(foreach c,$(CACE_CELLS),$(BUILD)/cace/runs/$(c))" -results results/cace || err=1; \
	$(TCLSH) scripts/spec_check.tcl -spec spec/spec.tcl -results results/cace -netlist schematic -run $${KENMATCH_RUN:-cace} \
	  -corners "mos_tt.cap_typ.27 $(CORNERS_FULL)" -rows "$(CACE_ROWS)"; exit $$err
else
	@err=0; for k in $(CACE_LIST); do q=$(BUILD)/cace/q/$$k; rm -rf $$q; \
	  $(TCLSH) scripts/gen_cace.tcl -corner $$k -out $$q > /dev/null || exit 1; \
	  for c in $(CACE_CELLS); do t0=$$(date +%s); \
	    $(call CACE_RUN,$$c,$$q/$$c.yaml,$$q/$$c.log,$$k,$(CURDIR)/$$q); done; done; \
	$(TCLSH) scripts/cace_results.tcl -results results/cace \
	  -runs "$(foreach k,$(CACE_LIST),$(foreach c,$(CACE_CELLS),$(BUILD)/cace/q/$(k)/runs/$(c)))" || err=1; \
	$(TCLSH) scripts/spec_check.tcl -spec spec/spec.tcl -results results/cace -netlist schematic -run $${KENMATCH_RUN:-cace} \
	  -corners "$(CACE_LIST)" -rows "$(CACE_ROWS)"; exit $$err
endif

cace-check: ## the committed CACE datasheets and benches are what gen_cace.tcl writes now
	@rm -rf $(BUILD)/cace-ref; mkdir -p $(BUILD)/cace-ref/tb
	@cp cace/*.yaml $(BUILD)/cace-ref/; cp xschem/tb/store_droop.sch xschem/tb/absdiff_transfer.sch $(BUILD)/cace-ref/tb/
	@$(TCLSH) scripts/gen_cace.tcl > /dev/null
	@bad=0; for f in $(BUILD)/cace-ref/*.yaml; do cmp -s $$f cace/$$(basename $$f) || { echo "cace-check: cace/$$(basename $$f) was stale"; bad=1; }; done; \
	for f in $(BUILD)/cace-ref/tb/*.sch; do cmp -s $$f xschem/tb/$$(basename $$f) || { echo "cace-check: xschem/tb/$$(basename $$f) was stale"; bad=1; }; done; \
	[ $$bad = 0 ] && echo "cace-check: datasheets and benches current"; exit $$bad

cace-smoke: ## CI: the CACE path end to end on a fresh machine (store droop at typical)
	@$(MAKE) --no-print-directory cace CACE_CORNERS=mos_tt.cap_typ.27 CACE_CELLS=store CACE_ROWS=droop

patterns: ## search patterns for the 8x4 array -> tests/cases (fixed seed)
	$(TCLSH) scripts/gen_patterns.tcl -out tests/cases

# ---- Layout (issue 5): Magic Tcl generators layout/<cell>.tcl (sizes from sizing/sizes.tcl),
# products under build/layout (git-ignored). drc: Magic drc(full) + the kit's full KLayout deck
# (no density on single cells); lvs: Magic ext2spice lvs vs the xschem netlist, netgen.
# wta before wta_tail before wta8 (wta8 places the two; wta_tail reads wta's floor plan)
LAYOUT_CELLS ?= store ota c12 slice wta wta_tail wta8
# LVS reference: the xschem cell, or CELL=FILE.spice (a generator-written netlist, no xschem cell yet)
LVS_CELLS    ?= store ota c12 slice wta wta_tail wta8
LAYOUT_DIR   := $(BUILD)/layout
MAGIC_RC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC_GEN     = magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$(1).tcl -out $(CURDIR)/$(LAYOUT_DIR) $(2) </dev/null > $(LAYOUT_DIR)/$(1)$(3).gen.log 2>&1

.PHONY: layout drc lvs layout-faults guardring
layout: ## Magic layout generators -> build/layout/<cell>.gds/.mag
	@mkdir -p $(LAYOUT_DIR)
	@for c in $(LAYOUT_CELLS); do $(call MAGIC_GEN,$$c,,); \
	  grep -h '^layout:' $(LAYOUT_DIR)/$$c.gen.log || { echo "layout: $$c failed (log $(LAYOUT_DIR)/$$c.gen.log)"; exit 1; }; done

drc: ## Magic drc(full) and the kit's KLayout deck on every cell: zero violations
	@$(TCLSH) drc/run.tcl -dir $(LAYOUT_DIR) $(LAYOUT_CELLS)

lvs: ## netgen LVS of every cell (Magic extraction) against its xschem netlist
	@$(TCLSH) lvs/run.tcl -dir $(LAYOUT_DIR) $(LVS_CELLS)

layout-faults: ## planted layout faults must fail: MiM spacing (DRC MIM.b), shorted nets (LVS), WTA common node vc opened (LVS), OTA guard ring deleted or cut; edge twins one 5 nm step past (must fail) and at the limit (must pass): MiM 0.59/0.60 um, switch W +5 nm (LVS property), ring gap 5 nm
	@mkdir -p $(LAYOUT_DIR)
	@$(call MAGIC_GEN,store,-fault mim_space,_f_mim_space); $(call MAGIC_GEN,store,-fault short,_f_short); \
	 $(call MAGIC_GEN,ota,-fault short,_f_short); $(call MAGIC_GEN,ota,-fault noring,_f_noring); \
	 $(call MAGIC_GEN,ota,-fault ringgap,_f_ringgap)
	@# edge twins: one 5 nm grid step past a limit must fail, the twin at the limit must pass
	@$(call MAGIC_GEN,store,-fault mim_059,_f_mim_059); $(call MAGIC_GEN,store,-fault mim_060,_f_mim_060); \
	 $(call MAGIC_GEN,store,-fault sw_w,_f_sw_w); $(call MAGIC_GEN,store,,); $(call MAGIC_GEN,ota,-fault ringgap1,_f_ringgap1)
	@for c in wta wta_tail wta8; do $(call MAGIC_GEN,$$c,,); done; $(call MAGIC_GEN,wta8,-fault vc_open,_f_vc_open)
	@$(TCLSH) drc/run.tcl -dir $(LAYOUT_DIR) -expect fail:MIM.b store_f_mim_space
	@$(TCLSH) drc/run.tcl -dir $(LAYOUT_DIR) -expect only:MIM.b store_f_mim_059
	@$(TCLSH) drc/run.tcl -dir $(LAYOUT_DIR) store_f_mim_060
	@$(TCLSH) lvs/run.tcl -dir $(LAYOUT_DIR) wta8 store
	@$(TCLSH) lvs/run.tcl -dir $(LAYOUT_DIR) -expect fail store_f_short=store ota_f_short=ota wta8_f_vc_open=wta8
	@$(TCLSH) lvs/run.tcl -dir $(LAYOUT_DIR) -expect prop store_f_sw_w=store
	@$(TCLSH) drc/guardring.tcl -dir $(LAYOUT_DIR) -expect fail ota_f_noring ota_f_ringgap ota_f_ringgap1

guardring: ## Magic flood-fill check: the OTA's p+ guard ring is present and closed
	@$(TCLSH) drc/guardring.tcl -dir $(LAYOUT_DIR) ota

# ---- LEF (issues 5 and 7): Magic `lef write -hide -pinonly` of every laid-out cell with the
# wrappers' kit set-up (lef/run.tcl -> build/lef/<cell>.lef, never committed): DIRECTION and USE
# from the pin list of xschem/cells.tcl, SIZE = the GDS bounding box. lef/check.tcl holds each
# LEF against the GDS (KLayout) and cells.tcl: every pin present, its label layer(s), position,
# direction, size. Planted faults (lef/plant.tcl: pin deleted, pin on another layer, wrong
# direction, SIZE of Magic's own bbox) must fail in the same run. array8x4 is not laid out yet:
# once it is in LAYOUT_CELLS the same target covers it.
LEF_CELLS ?= $(LAYOUT_CELLS)
LEF_DIR   := $(BUILD)/lef

.PHONY: lef lef-check
lef: ## Magic LEF of every laid-out cell -> build/lef/<cell>.lef, checked against the GDS pins and bbox, planted LEF faults
	@$(TCLSH) lef/run.tcl -dir $(LAYOUT_DIR) $(LEF_CELLS)
	@$(MAKE) --no-print-directory lef-check

lef-check: ## the LEFs agree with the GDS and cells.tcl (pins, layers, directions, size); planted LEF faults must fail
	@$(TCLSH) lef/check.tcl -dir $(LAYOUT_DIR) -lefdir $(LEF_DIR) $(LEF_CELLS)
	@$(TCLSH) lef/check.tcl -dir $(LAYOUT_DIR) -lefdir $(LEF_DIR) -expect fail $$($(TCLSH) lef/plant.tcl $(LEF_DIR))

# ---- Extraction and re-simulation (issue 5): Magic flat extraction of the laid-out cells with
# parasitic C (pex/run.tcl, the wrappers' kit set-up; PEX_MODE=rc adds extresist's R, not used:
# its node C does not reconcile, see pex/run.tcl) -> build/pex/<cell>.pex.spice, subckt name and
# pin order of the schematic. The benches' `-netlist extracted` takes every laid-out cell from
# there (scripts/bench_lib.tcl, bench::dut). pex-sim: store_droop and absdiff_transfer on the
# extracted netlist at the CI corners (PEX_GRID x PEX_GRID operand grid), spec check; fails
# when a row fails. PEX_SCH=1 also runs the schematic on the same grid and reports both columns.
PEX_CELLS ?= $(LAYOUT_CELLS)
PEX_MODE  ?= $(shell $(TCLSH) scripts/spec_cond.tcl extraction mode)
PEX_GRID  ?= 5
PEX_SCH   ?= 0

.PHONY: pex pex-sim
pex: ## Magic extraction (devices + parasitic C) of the laid-out cells -> build/pex/<cell>.pex.spice
	@$(TCLSH) pex/run.tcl -dir $(LAYOUT_DIR) -out $(BUILD)/pex -mode $(PEX_MODE) $(PEX_CELLS)

pex-sim: ## CI: layout, extraction, store_droop + absdiff_transfer on the extracted netlist at 3 corners, spec check
	@$(MAKE) --no-print-directory layout pex
	@$(TCLSH) scripts/pex_sim.tcl -results results/pex -jobs $(JOBS) -grid $(PEX_GRID) -schematic $(PEX_SCH)

# ---- Behavioural view (issue 6): Verilog-A store/absdiff (va/*.va) compiled by OpenVAF for a
# generic CPU into build/va/*.osdi; parameters va/params*.inc and docs/fit.md written by
# scripts/fit.tcl from the transistor bench rows (FIT_SIM=1 reruns those benches; they also
# run when their rows are missing). va-check: behavioural vs transistor absdiff on the bench's
# operand grid, plus a planted gain +10 % that must fail. Heavy steps: prefix `taskset -c ...`.
VA_DIR      := $(BUILD)/va
VA_MODELS   := store absdiff word wta dec enc
FIT_CORNERS := $(CORNERS_CI)
FIT_TEMPS   := mos_tt.cap_typ.-40 mos_tt.cap_typ.85
FIT_SIM     ?= 0

.PHONY: va fit va-check va-check-ci views views-ci
va: ## Verilog-A behavioural models -> build/va/*.osdi (OpenVAF), ngspice smoke deck
	@mkdir -p $(VA_DIR)
	@for m in $(VA_MODELS); do openvaf --target_cpu generic va/$$m.va -o $(VA_DIR)/$$m.osdi > $(VA_DIR)/$$m.log 2>&1 \
	  || { cat $(VA_DIR)/$$m.log; exit 1; }; echo "va: $(VA_DIR)/$$m.osdi"; done
	$(TCLSH) scripts/va_smoke.tcl

fit: ## fit the behavioural view from the transistor benches -> va/params*.inc, docs/fit.md
	@if [ "$(FIT_SIM)" = 1 ] || [ ! -d $(BUILD)/simfit/absdiff_transfer ]; then \
	  $(TCLSH) scripts/run_bench.tcl -bench absdiff_transfer -corners "$(FIT_CORNERS)" -results results/fit -work $(BUILD)/simfit -jobs $(JOBS) && \
	  $(TCLSH) scripts/run_bench.tcl -bench store_droop -corners "$(FIT_CORNERS) $(FIT_TEMPS)" -results results/fit -work $(BUILD)/simfit -jobs $(JOBS) || exit 1; fi
	$(TCLSH) scripts/fit.tcl -work $(BUILD)/simfit -results results/fit -charwork $(BUILD)/fit -rerun $(FIT_SIM) -jobs $(JOBS)

VA_ROWS ?= $(BUILD)/simfit
VA_GRID ?= 7
va-check: va ## behavioural vs transistor absdiff on the bench grid (mV input-referred), planted gain fault
	$(TCLSH) scripts/va_check.tcl -rows $(VA_ROWS) -grid $(VA_GRID)

va-check-ci: ## CI: va-check on the rows the sim-test step just simulated (tt, 5 x 5 grid)
	@$(MAKE) --no-print-directory va-check VA_ROWS=$(BUILD)/sim VA_GRID=5

# ---- Cross-view check of the 8x4 array (issue 6): scripts/compare_views.tcl runs the same
# tests/cases patterns through the behavioural array (va/array_va.spice) and the transistor
# array (schematic netlist: no extracted array yet) with the same search_timing deck, at
# typical; per pattern both winners and both L1 per word (mV, input-referred by the fitted
# word gain); fails on a winner mismatch or an L1 difference > 5 mV; wall-time ratio; a
# planted model fault (word gain x 1.1, WTA resolution x 2) must fail. Transistor results of the same decks are
# reused from VIEWS_REUSE (array-test's work dir) when provably the same (see the script);
# otherwise simulated (~1 min operating point + ~6 min per pattern per core).
VIEWS_REUSE ?= $(BUILD)/sim
views: va ## every pattern of tests/cases through the behavioural and the transistor array, compared (tt)
	KENMATCH_RUN=views $(TCLSH) scripts/compare_views.tcl -points all -jobs $(JOBS) -reuse "$(VIEWS_REUSE)" -report $(BUILD)/views/report_all.txt

# views-ci: -run 0, the transistor rows must be array-test's (run just before in make test);
# without them the step fails instead of simulating ~8-14 min on 2 cores (CI budget 6 min).
views-ci: va ## CI: the array-test patterns (ARRAY_CI_CASES) through both views (transistor rows reused from array-test), planted faults
	$(TCLSH) scripts/compare_views.tcl -points "$(ARRAY_CI_CASES)" -jobs $(JOBS) -reuse "$(VIEWS_REUSE)" -run 0 -report $(BUILD)/views/report_ci.txt

# ---- Element v2 (issue 15): candidates prototyped at transistor level (sizing/proto, ideal
# clocks and bias sources only), the floor plan's packing measured on the drawn cells, the
# comparison table of docs/architecture.md. sizing/hand.tcl section 8 sizes the chosen element.
PROTO_CORNERS ?= $(CORNERS_CI)
PROTO_CANDS   ?= C C0 B

.PHONY: packing packing-check proto proto-ci
packing: layout ## packing of the drawn cells (GDS bbox, device rows) -> sizing/packing_data.tcl
	$(TCLSH) sizing/packing.tcl

packing-check: ## CI (after layout): the committed packing data is what the drawn cells give now (2 %)
	@$(TCLSH) sizing/packing.tcl -out $(BUILD)/packing_data.tcl -quiet > /dev/null
	$(TCLSH) scripts/cmp_tcldata.tcl sizing/packing_data.tcl $(BUILD)/packing_data.tcl 0.02

proto: ## candidates A (main's benches), B, C, C0 at 3 corners + MC N (fixed seed) -> the table of docs/architecture.md (hours on 8 cores)
	$(TCLSH) sizing/proto/cand_a.tcl -results results/protoA -jobs $(JOBS) -corners "$(PROTO_CORNERS)" -mc $(N)
	$(TCLSH) sizing/proto/run.tcl -cands "$(PROTO_CANDS)" -corners "$(PROTO_CORNERS)" -mc $(N) -jobs $(JOBS) -results results/proto
	$(TCLSH) sizing/proto/table.tcl -results results/proto -a results/protoA/cand_A.tcl -mc $(N) -doc docs/architecture.md

proto-ci: ## CI: element v2 (C) at typical on the transfer subset, its gain against the hand analysis; planted C1 +30 % must break the asymmetry row
	KENMATCH_RUN=test $(TCLSH) sizing/proto/ci.tcl -jobs $(JOBS)

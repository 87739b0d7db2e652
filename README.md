# Kenmatch — analog content-addressable memory (nearest match, winner-take-all), IHP SG13G2, 3.3 V

An 8-word x 4-element analog CAM: each element holds a value on cap_cmim behind sg13_hv_nmos
switches (with a refresh path) and feeds a switched-capacitor absolute-differencing slice;
the four slices of a word charge-sum into one amplifier, giving the word's L1 distance; a
winner-take-all cell per word (one PMOS, three NMOS, shared common-drain node) picks the
smallest distance. Devices: sg13_hv_nmos, sg13_hv_pmos, cap_cmim only.

Status: milestone 1 done (hand analysis, fixed specification table, checker, CI). Issue 3
(storage element and differencing cell): xschem schematics, benches for droop, transfer
(nonlinearity, asymmetry, range, cell current) and resolution, CACE datasheets (cace/*.yaml,
generated from the spec table and sizes) with the ngspice fallback runner, 40-sample Monte
Carlo and the planted faults in CI. Full 45-corner grid, schematic (2026-12-16, `make cace`
and the fallback runner): NL <= 0.984 % FS (ss/wcs/85), asymmetry <= 0.384 mV, droop <= 0.121
mV (CACE: 135 passed, 0 failed); resolved difference <= 10 mV (5 mV at 44 corners, 10 at
ss/wcs/85: no margin at the 5 mV step). At 3.0 / 3.6 V (ss/wcs/85, CACE) NL fails: 13.7 % /
1.01 % (docs/measurement-note.md). Issue 4: search patterns (tests/cases), the word's L1
cell `word_l1`, the WTA (MP1 on a shared tail-fed source line; 5 mV resolved at the tested
corners, MC40 100 % at 20 mV), the cells `word`, `dec3to8`, `enc8to3` and `array8x4`, and the
array benches `search_timing` (stored values preset) and `array_write` (written through the
decoder and switches, held, refreshed); CI (`array-test`) runs the WTA at 3 corners + MC40 and
one pattern through the whole array at typical. With Cs sized against the follower's bootstrap
(docs/design.md) 39 of 43 patterns pick the right winner and address at typical, decision
154.7-196.8 ns; open: the three all-equal patterns give no winner, near20_07 (winner L1 1.03 V)
does not settle, at ss/wcs/85 near20all_02 (operands near 1.5 V) gives no winner. The store
now has a half-width dummy on its storage node (gate on the inverted write enable, one
inverter per word) that cancels the write pedestal (droop 0.05-0.12 mV at tt / ss 85 / ff -40,
was 2.7-3.3 mV): in the write-and-read test near20all_03 is now right; near20_01 (every
element of the runner-up within 9 mV of the search vector) still reads a tie. Failing rows stand on
`spec/open.tcl` (below): the word current (66.4 / 58.0 / 78.8 uA at tt / ss 85 / ff -40 with the
phase drivers and the WTA's share counted, against 40: the precharge), the WTA margin inside its
20 ns budget (25 mV), the area (not measured: no array layout) and the extracted rows not yet run.
Issue 5: layout flow (Magic Tcl, KLayout full deck, netgen,
guard-ring flood fill) with `store`, `ota`, `c12`, `slice`, `wta`, `wta_tail` and `wta8`
DRC-clean and LVS-matched (the WTA common node opened in wta8 fails LVS), planted
DRC/LVS/guard-ring faults caught; the slice is not compact yet (~19,700 um2). Extraction
(Magic, parasitic C) and re-simulation on the extracted netlist (CI step `pex-sim`): with the
mirrored slice layout asymmetry is <= 1.1 mV and NL <= 0.7 % at tt/ff, but NL at ss/85 C is
1.08 % on the 5 x 5 grid (0.99 on CI's 3 x 3: no margin); droop passes
(docs/measurement-note.md, "Post-layout"); the WTA on its extracted tiles resolves <= 10 mV
but decides in ~60 ns (25-28 schematic). LEF of every laid-out cell, checked against the GDS pins
(`make lef`). Not laid out yet: absdiff, word, the decoder/encoder and the array itself.
Issue 6: Verilog-A views of the store, absdiff, word, WTA, decoder and encoder (a behavioural
array8x4) fitted from the benches (`make fit`); `make views` / `make views-ci` run the same
patterns through both views (the transistor view is the schematic array: the extracted array
does not exist yet). The word model now carries the compression of the word's L1 sum (the word
amplifier settles one step of ~L1): on the CI pattern the views agree on the winner and within
2.75 mV per word (was 14.75), and `views-ci` is in `make test` again; speed ratio ~2000x.
On six more patterns the winners agree 6/6 but L1 differs by up to 33.5 mV where other words
are beyond the range (word-to-word coupling in the transistor array): `make views` still fails.
Issue 7: LEF done for the laid-out cells; `make datasheet` ends with `datasheet-doc`, which
writes docs/datasheet.md from the results files (every spec row: min / typ / max over the
corners run, MC, extracted beside schematic; "not measured" where a view or run is missing).
The committed docs/datasheet.md (2026-12-17) is built from a CI run's results (named in its
header: the three CI corners, MC40, the extracted cells, CACE's droop at typical) and ends with
the open list; `make datasheet` rebuilds it over the 45-corner grid. No array layout, so no
array LEF and no area figure yet.
Issue 15 (element v2): candidates measured side by side at transistor level (`make proto`,
`sizing/proto`, the table in docs/architecture.md): A (main), B (one follower, the search operand
buffered per column), C (two small followers whose offset the closed-loop write stores), C0 (C
written open loop). C is chosen; `sizing/hand.tcl` section 8 sizes it (`v2_*`) with budget checks:
search 197.5 ns, rated gate lengths and the comparator met; area (1,645 um2 per element, 0.074
mm2 for 8 x 4 at the drawn cells' packing, `sizing/packing_data.tcl`) and current (44.6 uA per
word by hand, ~50 measured at typical) stand on the open list. CI runs the prototype's typical
transfer subset and its planted C1 +30 % fault (`proto-ci`) and checks the packing data.
The area row is on the open list: the hand estimate counting every device is ~0.076 mm2 > 0.065, and
the slice layout (~19,700 um2 per element) is far from that estimate.

CI (`.ci/run` on a clean clone, `taskset -c 0,1`, the other cores loaded): 2026-12-17 (open
list, word current and array at three corners): 628 passed, 0 failed, 19 judged OPEN, in 2809 s
(array-test 1267 s, sim-test 961 s, pex-sim 339 s); 3b6eaad: 531 passed, 0 failed in 1841 s;
6be4128: 515 passed in 2237 s. Earlier: 7387b9d 2465 s on two cores,
81e9fb3 1617 s on 6 cores.

## What is not met: the open list
Every figure not yet met stands in one file, `spec/open.tcl` (row or acceptance criterion,
figure, view, corners, runs, measured value, limit, what closes it); `make open-list` prints
it and CI prints it as its last block. Every gate that judges a figure reads it: a listed miss
prints OPEN and does not fail the run, any other miss fails it, and a listed figure that now
passes fails the run until its row is taken off. The coverage step of `make test` fails on any
spec row and figure not judged in its views at the CI corners unless the list holds it.
`make release VERSION=x.y` refuses while the list holds a row. DRC, LVS, the guard ring and the
LEF check never read the list.

## Two commands (fresh machine, Debian with the EDA tools and $PDK_ROOT/ihp-sg13g2)
    make setup datasheet      # main job: sizing, spec table, CACE datasheets over the 45-corner grid, MC
    make setup test           # the tests (what CI runs through .ci/run)

`make setup` checks the tools and creates a CACE venv in `.venv` (PyPI `cace`). tcllib is
needed (`apt-get install tcllib`; `.ci/run` installs it). Export `PDK=ihp-sg13g2` (or leave
PDK unset) and `PDK_ROOT`: the machines' environment says sky130A, and a PDK naming another
kit, or a PDK_ROOT without `ihp-sg13g2`, stops every target and script at once with one line
naming the kit and the path (`scripts/kit.tcl`; the kit's name is in spec/spec.tcl). `.ci/run`
unsets PDK unless `KENMATCH_PDK` is given, and takes PDK_ROOT from `KENMATCH_PDK_ROOT`.

## Flow (`make help`)
| target | what it does |
|---|---|
| `devchar` | ngspice measurements of the kit's devices -> `sizing/devdata.tcl` |
| `sizing` | hand analysis `sizing/hand.tcl` -> `sizing/sizes.tcl` (the one source of sizes), `docs/sizing.md`; section 8 sizes element v2 (`v2_*` sizes, `sizing/v2_estimates.tcl`) with its budget checks |
| `packing` / `packing-check` | packing of the drawn cells (GDS boxes, device rows with their rings, channels) -> `sizing/packing_data.tcl`, which the floor plans of `sizing/hand.tcl` read; CI: the committed data is what the layouts give now |
| `proto` | element v2 candidates prototyped at transistor level (`sizing/proto`, ideal clocks and bias sources only): A (main's benches), B, C, C0 at 3 corners + MC `N`, -> the table of `docs/architecture.md` (hours) |
| `proto-ci` | CI: element v2 (candidate C) at typical on a transfer subset, its gain against the hand analysis; the brief's planted C1 +30 % must break the asymmetry row |
| `spec` | prints `spec/spec.tcl`, the specification table (single source of every limit) |
| `unit` | tcltest unit tests (spec checker, results parser, sizing faults, kit guard, corner labels, edge cases' planted faults) |
| `edges` | every figure gate just inside and just past its limit (docs/gates.md), each case by name: each check of spec/spec.tcl by operator and scope (limit +- one unit of the figure's resolution, spec conditions), MC yield 94.9 %, negative figures rejected as malformed, the open list, the cross-view criteria, the independent check |
| `sizing-check` | re-measures the devices and redoes the sizing; committed data must agree within 2 % |
| `schematics` | xschem schematics and symbols generated from `xschem/cells.tcl` + `sizes.tcl` |
| `cells-check` | committed `.sch`/`.sym` are current; xschem netlists equal the cell descriptions |
| `sim` | ngspice fallback runner: every cell bench over the full corner grid, then the spec check |
| `sim-test` | CI short form: 3 corners, 40-sample MC (CI point sets), spec check, planted faults (C1 +30 % at a corner and in MC, C3 halved, switch x4) |
| `mc` | Monte Carlo (`N=40` default, fixed seed) of the differencing cell and the WTA, full point sets |
| `array-test` | CI: WTA resolution inside its 20 ns budget (margin swept down) at 3 corners and MC40 yield, the 8x4 array on the CI patterns (two at typical, one at each extreme: winner, address, valid, decision time), the word current at 3 corners (phase drivers and the WTA's share counted, idle current beside it) with its independent check against the whole array's own current, planted WTA fault |
| `array` | WTA over the full grid, every pattern through the 8x4 array at 3 corners, the write-and-read test, the word current; spec check and the array's criteria (long) |
| `cace` | CACE datasheets of store and absdiff (`CACE_CORNERS` = full, short or corner labels) -> results/cace, spec check |
| `cace-check` | committed cace/*.yaml and CACE benches are what scripts/gen_cace.tcl writes |
| `cace-smoke` | CI: the CACE path end to end (store droop at typical) |
| `patterns` | search patterns for the 8x4 array -> tests/cases (format: docs/cases-format.md) |
| `layout` | Magic Tcl generators layout/*.tcl -> build/layout (GDS never committed) |
| `drc` / `lvs` | kit's full KLayout deck + Magic drc(full); netgen LVS against the xschem netlist |
| `lef` | Magic LEF abstract of every laid-out cell -> build/lef/<cell>.lef (not committed; DIRECTION/USE from `xschem/cells.tcl`, SIZE = GDS bbox), checked against the GDS by KLayout (every pin, its label layer and position, direction, size) with planted LEF faults (pin deleted, pin on another layer, wrong direction, wrong SIZE); `array8x4` is not laid out yet, the target covers it once it is in `LAYOUT_CELLS` |
| `pex` / `pex-sim` | Magic extraction (devices + parasitic C) of the laid-out cells -> build/pex; CI: store droop and absdiff transfer on the extracted netlist and the WTA on its extracted tiles at 3 corners (5 x 5 grid, as sim-test), spec check through the open list, planted parasitic must fail droop (`PEX_SCH=1`: schematic beside extracted) |
| `layout-faults` | planted MiM spacing (DRC), shorted nets (LVS), WTA common node vc opened in wta8 (LVS), OTA guard ring deleted or cut (guard-ring check) must fail |
| `guardring` | Magic flood-fill check that the OTA's p+ guard ring is present and closed |
| `va` / `fit` | Verilog-A behavioural view (OpenVAF -> build/va/*.osdi); fit of its parameters from the transistor benches -> va/params*.inc, docs/fit.md |
| `va-check` | behavioural vs transistor absdiff on the bench grid (mV, input-referred), store droop, planted gain fault; `va-check-ci` on the CI rows |
| `views` / `views-ci` | behavioural vs transistor 8x4 array on tests/cases (all / the Makefile's ARRAY_CI_CASES, transistor rows reused from array-test): same winner, L1 per word within 5 mV, WTA resolution, planted model faults |
| `coverage` | CI's last step: every spec row and figure judged in its views at the CI corners in this run, or on the open list |
| `open-list` / `release` | print `spec/open.tcl`; tag a release (refused while the open list holds a row) |
| `test` | CI: all of the checks above in short form; ends with the open list and `test: N passed, M failed` |
| `datasheet` | main job: sizing, spec table, CACE over the 45-corner grid, Monte Carlo, `array` (long: ~2-3 h on 8 cores) |

## Circuits and benches
Cells are described once in `xschem/cells.tcl` (instances, pins, sizes as expressions of
`sizing/sizes.tcl`); `make schematics` writes the xschem `.sch`/`.sym`, and `make cells-check`
proves the xschem netlists equal the descriptions. Benches are Tcl deck generators in
`xschem/tb/` run by `scripts/run_bench.tcl` (corners `mos_XX.cap_YYY.T`, Monte Carlo
`mcN.mos_tt.cap_typ.27`, planted faults `-fault c1_plus30|c3_half|sw_x4`); each writes results
files that `scripts/spec_check.tcl` holds against `spec/spec.tcl`. CACE datasheets are not
yet written: the fallback runner is what runs today.

## Layout of the tree
    spec/     specification table         sizing/   device data, hand analysis, sizes.tcl
    scripts/  spec checker, results parser, runners    tests/unit, tests/cases, tests/fixtures
    docs/     design.md, sizing.md (generated), results-format.md
    xschem/   cells.tcl (every cell, once), generated .sch/.sym, tb/ benches
    cace/     datasheets (generated)   layout/  Magic Tcl generators   drc/ lvs/  wrappers
    va/       Verilog-A behavioural view and fitted parameters

Results files and the checker: docs/results-format.md.

## Tools found (checked by `make setup`)
ngspice 45, xschem 3.4.7, Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8, OpenVAF, Tcl 8.6,
CACE 2.13 (PyPI), kit ihp-sg13g2 0.3.0. No package substitution so far.

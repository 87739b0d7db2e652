# Kenmatch — analog content-addressable memory (nearest match, winner-take-all), IHP SG13G2, 3.3 V

An 8-word x 4-element analog CAM: each element holds a value on cap_cmim behind sg13_hv_nmos
switches (with a refresh path) and feeds a switched-capacitor absolute-differencing slice;
the four slices of a word charge-sum into one amplifier, giving the word's L1 distance; a
winner-take-all cell per word (one PMOS, three NMOS, shared common-drain node) picks the
smallest distance. Devices: sg13_hv_nmos, sg13_hv_pmos, cap_cmim only.

Status: milestone 1 done (hand analysis from measured device data, the fixed specification
table, the specification checker, CI). The storage element and the differencing cell exist as
xschem schematics with ngspice benches (droop, transfer/nonlinearity/asymmetry/range,
resolution) run by a Tcl fallback runner at typical and two extreme corners, with the planted
faults. Open: the comparator's offset in Monte Carlo (see docs/design.md), CACE datasheets, the
word/WTA/array, layout and the behavioural view (issues 3–7).

## Two commands (fresh machine, Debian with the EDA tools and $PDK_ROOT/ihp-sg13g2)
    make setup datasheet      # main job: sizing, spec table, cell benches over the 45-corner grid (results/sim)
    make setup test           # the tests (what CI runs through .ci/run)

`make setup` checks the tools and creates a CACE venv in `.venv` (PyPI `cace`). tcllib is
needed (`apt-get install tcllib`; `.ci/run` installs it). Every script exports
`PDK=ihp-sg13g2` itself (the machines' environment says sky130A).

## Flow (`make help`)
| target | what it does |
|---|---|
| `devchar` | ngspice measurements of the kit's devices -> `sizing/devdata.tcl` |
| `sizing` | hand analysis `sizing/hand.tcl` -> `sizing/sizes.tcl` (the one source of sizes), `docs/sizing.md` |
| `spec` | prints `spec/spec.tcl`, the specification table (single source of every limit) |
| `unit` | tcltest unit tests (spec checker, results parser, sizing faults) |
| `sizing-check` | re-measures the devices and redoes the sizing; committed data must agree within 2 % |
| `schematics` | xschem schematics and symbols generated from `xschem/cells.tcl` + `sizes.tcl` |
| `cells-check` | committed `.sch`/`.sym` are current; xschem netlists equal the cell descriptions |
| `sim` | ngspice fallback runner: every cell bench over the full corner grid, then the spec check |
| `sim-test` | CI short form: 3 corners, spec check, planted faults (C1 +30 %, C3 halved, switch x4) |
| `mc` | Monte Carlo (`N=40` default, fixed seed) of the differencing cell |
| `test` | CI: unit, sizing-check, cells-check, sim-test; ends with `test: N passed, M failed` |
| `datasheet` | main job |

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
    xschem/ cace/ layout/ va/   (issues 3–6)

Results files and the checker: docs/results-format.md.

## Tools found (checked by `make setup`)
ngspice 45, xschem 3.4.7, Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8, OpenVAF, Tcl 8.6,
CACE 2.13 (PyPI), kit ihp-sg13g2 0.3.0. No package substitution so far.

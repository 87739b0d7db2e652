# Kenmatch — analog content-addressable memory (nearest match, winner-take-all), IHP SG13G2, 3.3 V

An 8-word x 4-element analog CAM: each element holds a value on cap_cmim behind sg13_hv_nmos
switches (with a refresh path) and feeds a switched-capacitor absolute-differencing slice;
the four slices of a word charge-sum into one amplifier, giving the word's L1 distance; a
winner-take-all cell per word (one PMOS, three NMOS, shared common-drain node) picks the
smallest distance. Devices: sg13_hv_nmos, sg13_hv_pmos, cap_cmim only.

Status: milestone 1 — hand analysis from measured device data, the fixed specification table,
the specification checker and CI. Schematics, benches, layout and the behavioural view follow
(issues 3–7).

## Two commands (fresh machine, Debian with the EDA tools and $PDK_ROOT/ihp-sg13g2)
    make setup datasheet      # main job: sizing summary and specification table (later: full CACE datasheet)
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
| `test` | CI short form: unit + sizing-check; ends with `test: N passed, M failed` |
| `datasheet` | main job |

## Layout of the tree
    spec/     specification table         sizing/   device data, hand analysis, sizes.tcl
    scripts/  spec checker, results parser, runners    tests/unit, tests/cases, tests/fixtures
    docs/     design.md, sizing.md (generated), results-format.md
    xschem/ cace/ layout/ va/   (issues 3–6)

Results files and the checker: docs/results-format.md.

## Tools found (checked by `make setup`)
ngspice 45, xschem 3.4.7, Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8, OpenVAF, Tcl 8.6,
CACE 2.13 (PyPI), kit ihp-sg13g2 0.3.0. No package substitution so far.

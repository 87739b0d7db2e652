# Results file format

Every bench writes one file per bench x netlist x corner:

    DIR/<bench>.<netlist>.<corner>.res      e.g. results/absdiff_transfer.schematic.mos_tt.cap_typ.27.res

`bench` and `netlist` contain no dots; the corner may (`mos_tt.cap_typ.27`,
or an MC label such as `mc40.mos_tt.cap_typ.27`).

```
# comment
bench absdiff_transfer
netlist schematic
corner mos_tt.cap_typ.27
figure nl_pct 0.12
figure asym_mV 1.3
```

- `bench`, `netlist`, `corner` headers: each exactly once, equal to the file name's parts.
- `figure NAME VALUE`: NAME an identifier (`[A-Za-z_][A-Za-z0-9_]*`) matching the
  spec's figure name, VALUE a finite number (`string is double -strict`; not Inf/NaN).
  Each figure at most once. Units are those of the spec row.
- Blank lines and `#` comments are allowed.

Anything else is a malformed file, reported as `FILE:LINE: reason`, e.g.
`results/x.res:4: figure value 'abc' is not a number`. A malformed file makes
`spec_check.tcl` exit 2; a missing file or missing figure is a FAIL (value `missing`).

## Tcl API (`source scripts/results.tcl`, no packages needed)

- `results::path dir bench netlist corner` -> file path
- `results::write path bench netlist corner {fig value ...}`: validates, writes atomically
- `results::read path` -> dict figure -> value; malformed: error with `-errorcode {RESULTS MALFORMED}`

## Checking

    tclsh scripts/spec_check.tcl -spec spec/spec.tcl -results results -netlist schematic \
        -corners "mos_tt.cap_typ.27 mos_ss.cap_wcs.85" ?-mc "mc40.mos_tt.cap_typ.27"? ?-rows "nonlinearity area"?

The first corner is the nominal one. Output: one line per row x check x corner,
`id | figure | corner | "brief" | op limit unit | value | PASS/FAIL`, then
`spec_check: N passed, M failed`. Exit 0 all pass, 1 any FAIL, 2 malformed input or usage.
An `mc` check with no `-mc` labels is a FAIL (corner `(no-mc-runs)`), not skipped.

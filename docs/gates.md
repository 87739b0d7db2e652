# Gates and their edge cases

Every gate that holds a figure against a limit is tried at its edge: a case just past the
limit that must fail beside one inside that must pass. A limit typed wrong by a factor of 2, a
`<` for `<=`, a scope ignored or a min taken for a max shows as a named FAIL line in the CI
log. Limits and conditions come from one file, spec/spec.tcl (rows, and its `conditions`
entry); `tests/unit/consistency.test` (scripts/spec_consistency.tcl) compares every consumer
with it.

| gate | where | edge cases (must fail / must pass) | step |
|---|---|---|---|
| each spec check (11: row, figure, operator, scope) | scripts/spec_check.tcl | limit +- one unit of the figure's resolution (spec conditions `resolution`): at the limit and one unit inside pass; one unit past fails at every place the scope judges (corner: the three CI corners; nominal: typical; mc: the MC run; all: both) and passes where it does not | `make edges` |
| Monte Carlo yield | spec_check, wta_yield_pct >= 95 (mc) | 94.9 % fails, 95.0 % passes | `make edges` |
| physically impossible figures | scripts/results.tcl (conditions `nonnegative`) | droop, NL, word and idle current, decision time at -7: malformed, file and line named; 0 accepted | `make edges` |
| the open list | scripts/open_list.tcl | a listed figure that passes fails; listed and missing is OPEN; unlisted and missing fails | `make edges` |
| cross-view, array | scripts/views_lib.tcl (compare_views) | L1 difference 5.00 mV passes, 5.01 fails; a different winner, address or valid, two winners, a missing row fail | `make edges` |
| cross-view, WTA crossing | views_lib | 0.125 mV passes, 0.126 fails; a case without a crossing fails | `make edges` |
| independent current check | scripts/ci_lib.tcl `indep` | 15 % tolerance: 114.99 / 85.01 against 100 pass, 115.01 / 84.99 fail | `make edges` |
| DRC, MIM.b | drc/run.tcl, kit's full KLayout deck and Magic drc(full) | MiM plates 0.59 um apart fail with MIM.b the only rule; 0.60 um clean | `make layout-faults` |
| guard ring | drc/magic_guardring.tcl | a 0.005 um gap fails; the intact ring passes | `make layout-faults`, `make guardring` |
| LVS device size | lvs/run.tcl, lvs/setup.tcl (W/L tolerance 0.1 %) | store switch W + 5 nm is a property error, not a topology mismatch; store matches | `make layout-faults` |
| LEF pins | lef/check.tcl | a pin moved 5 nm fails; the unmoved LEF passes | `make lef` |

The edge cases' own checks are tested on planted faults in tests/unit/edges.test (`<` for
`<=`, a nominal check judged everywhere, negative figures let through, the cross-view bound
strict, the address ignored, a listed pass not failed). Limits by count, never by seconds:
KLayout's DRC runs single-threaded with counted reruns of a crash, and benches reuse a
result only when its deck's md5 matches (`bench::ran`, tests/unit/reuse.test).

A wrong kit (`PDK=nokit`) or a PDK_ROOT without ihp-sg13g2 stops every make target and Tcl
entry point with one line (scripts/kit.tcl, tests/unit/kit.test); a corner label outside the
spec's grid (or `mc0.`) is refused with the valid values listed.

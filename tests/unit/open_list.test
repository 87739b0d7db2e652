# Unit tests for the open list (scripts/open_list.tcl) and how the gates read it:
# spec_check, the coverage step, make release, the hand analysis.
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts spec_check.tcl]
set tool [file join $root scripts open_list.tcl]
set checker [file join $root scripts spec_check.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] open_list_test.[pid]]
set TT mos_tt.cap_typ.27
set SS mos_ss.cap_wcs.85
unset -nocomplain env(KENMATCH_LEDGER) env(KENMATCH_RUN)

proc spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f; return $path }
proc fresh {} {
    file delete -force $::tmp; file mkdir $::tmp/res
    spit $::tmp/spec.tcl {
{ id lin brief "NL <= 1 %" checks {{nl_pct <= 1.0}} unit % bench tr cond c revised no }
{ id yld brief "Yield >= 95 %" checks {{yield_pct >= 95 mc}} unit % bench y cond c revised no }
{ id big brief "Area" checks {{a_mm2 <= 1 nominal}} unit mm2 bench ar cond c revised no views layout }
}
}
# one open row; fields overridable
proc orow {args} {
    set r [dict merge {row lin figure nl_pct view schematic corners {mos_tt.cap_typ.27} runs {test}
        measured "1.2 %" limit "<= 1 %" closes "a fix"} $args]
    return "{\n$r\n}\n"
}
proc olist {args} { spit $::tmp/open.tcl "# test open list\n[join $args {}]" }
proc res {bench corner body {netlist schematic}} {
    spit [results::path $::tmp/res $bench $netlist $corner] "# t\nbench $bench\nnetlist $netlist\ncorner $corner\n$body\n"
}
proc cli {args} {
    set rc [catch {exec [info nameofexecutable] {*}$args 2>@1} out eo]
    if {$rc} {
        set ec [dict get $eo -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    list $rc $out
}
proc chk {args} {
    cli $::checker -spec $::tmp/spec.tcl -results $::tmp/res -netlist schematic -corners "$::TT $::SS" -rows lin {*}$args
}

# ---- loading and validation ---------------------------------------------------------
test load-ok {a valid row loads} -setup fresh -body {
    olist [orow]
    llength [openlist::load $tmp/open.tcl $tmp/spec.tcl]
} -result 1
foreach {name over msg} {
    no-row      {row nosuch}         "'nosuch' is neither a row of the spec table nor an acceptance criterion"
    no-figure   {figure other}       "row 'lin' has no figure 'other'"
    bad-view    {view sideways}      "view 'sideways' is not one of"
    bad-run     {runs {test often}}  "run 'often' is not one of"
    empty-value {closes {}}          "'closes' is empty"
} {
    test load-$name "a malformed row is refused: $name" -setup fresh -body {
        olist [orow {*}$over]
        catch {openlist::load $tmp/open.tcl $tmp/spec.tcl} m
        string match "*$msg*" $m
    } -result 1
}
test load-missing-key {a row without 'closes' is refused} -setup fresh -body {
    olist "{ row lin figure nl_pct view schematic corners x runs test measured m limit l }\n"
    catch {openlist::load $tmp/open.tcl $tmp/spec.tcl} m
    set m
} -match glob -result "*missing key 'closes'"
test load-criterion {an acceptance criterion is a valid row} -setup fresh -body {
    olist [orow row views_l1 figure max_dl1_mV]
    llength [openlist::load $tmp/open.tcl $tmp/spec.tcl]
} -result 1
test load-never-eval {the list is data: a command in it is not run} -setup fresh -body {
    olist [orow closes {[exit 3]}]
    dict get [lindex [openlist::load $tmp/open.tcl $tmp/spec.tcl] 0] closes
} -result {[exit 3]}
test load-real {the project's open list loads against the project's spec} -body {
    expr {[llength [openlist::load $root/spec/open.tcl $root/spec/spec.tcl]] > 0}
} -result 1

# ---- judging ------------------------------------------------------------------------
test judge-four {listed/unlisted x met/missed: OPEN, FAIL, take it off, PASS} -setup fresh -body {
    olist [orow]
    set rows [openlist::load $tmp/open.tcl $tmp/spec.tcl]
    list [openlist::judge $rows lin nl_pct schematic $TT test 0 1.2] \
         [openlist::judge $rows lin nl_pct schematic $SS test 0 1.2] \
         [openlist::judge $rows lin nl_pct schematic $TT test 1 0.5] \
         [openlist::judge $rows lin nl_pct schematic $SS test 1 0.5]
} -result {OPEN FAIL {FAIL (listed in spec/open.tcl but passes: take it off spec/open.tcl)} PASS}
test judge-scope {a row covers its view, its corners and its runs only} -setup fresh -body {
    olist [orow]
    set rows [openlist::load $tmp/open.tcl $tmp/spec.tcl]
    list [openlist::judge $rows lin nl_pct extracted $TT test 0 1.2] \
         [openlist::judge $rows lin nl_pct schematic $TT array 0 1.2] \
         [openlist::judge $rows lin nl_pct schematic_c3_half $TT test 0 1.2]
} -result {FAIL FAIL FAIL}

# ---- spec_check reads it ------------------------------------------------------------
test spec-open {a listed FAIL prints OPEN and does not fail the run} -setup fresh -body {
    olist [orow corners "$TT $SS"]
    res tr $TT "figure nl_pct 1.2"; res tr $SS "figure nl_pct 1.3"
    lassign [chk] rc out
    list $rc [regexp -all {\| OPEN} $out] [lindex [split $out \n] end]
} -result {0 2 {spec_check: 0 passed, 0 failed, 2 open}}
test spec-unlisted {an unlisted FAIL fails the run} -setup fresh -body {
    olist [orow]
    res tr $TT "figure nl_pct 1.2"; res tr $SS "figure nl_pct 1.3"
    lassign [chk] rc out
    list $rc [lindex [split $out \n] end]
} -result {1 {spec_check: 0 passed, 1 failed, 1 open}}
test spec-takeoff {a listed figure that passes fails with "take it off spec/open.tcl"} -setup fresh -body {
    olist [orow]
    res tr $TT "figure nl_pct 0.5"; res tr $SS "figure nl_pct 0.5"
    lassign [chk] rc out
    list $rc [regexp {take it off spec/open.tcl} $out]
} -result {1 1}
test spec-notrun {a check outside -scopes is a FAIL unless listed (corner = its scope)} -setup fresh -body {
    olist
    res y $TT "figure yield_pct 99"
    lassign [cli $checker -spec $tmp/spec.tcl -results $tmp/res -netlist schematic -corners $TT -rows yld -scopes {corner nominal all}] rc1 out1
    olist [orow row yld figure yield_pct corners mc measured "not measured" limit ">= 95 %"]
    lassign [cli $checker -spec $tmp/spec.tcl -results $tmp/res -netlist schematic -corners $TT -rows yld -scopes {corner nominal all}] rc2 out2
    list $rc1 [regexp {not run .* \| FAIL} $out1] $rc2 [regexp {not run .* \| OPEN} $out2]
} -result {1 1 0 1}
test spec-run {-run picks the rows of that run} -setup fresh -body {
    olist [orow runs array]
    res tr $TT "figure nl_pct 1.2"; res tr $SS "figure nl_pct 0.5"
    list [lindex [chk -run test] 0] [lindex [chk -run array] 0]
} -result {1 0}
test spec-malformed-list {a malformed open list is exit 2, not a pass} -setup fresh -body {
    olist [orow row nosuch]
    res tr $TT "figure nl_pct 0.5"; res tr $SS "figure nl_pct 0.5"
    lindex [chk] 0
} -result 2

# ---- the ledger and the coverage step ---------------------------------------------------
test coverage {every spec figure judged in each view at the CI corners, or listed; a gap fails} -setup fresh -body {
    olist
    set env(KENMATCH_LEDGER) $tmp/ledger.txt
    spit $tmp/ledger.txt ""
    set rows {}
    foreach v {schematic extracted} {
        foreach c {mos_tt.cap_typ.27 mos_ss.cap_wcs.85 mos_ff.cap_bcs.-40} { openlist::judge $rows lin nl_pct $v $c test 1 0.5 }
        openlist::judge $rows yld yield_pct $v mc40.mos_tt.cap_typ.27 test 1 99
    }
    unset env(KENMATCH_LEDGER)
    lassign [cli $tool coverage -ledger $tmp/ledger.txt -open $tmp/open.tcl -spec $tmp/spec.tcl] rc1 out1
    olist [orow row big figure a_mm2 view layout corners mos_tt.cap_typ.27 measured "not measured" limit "<= 1"]
    lassign [cli $tool coverage -ledger $tmp/ledger.txt -open $tmp/open.tcl -spec $tmp/spec.tcl] rc2 out2
    list $rc1 [lindex [split $out1 \n] end] $rc2 [lindex [split $out2 \n] end]
} -result {1 {coverage: 8 passed, 1 failed, 0 open} 0 {coverage: 8 passed, 0 failed, 1 open}}
test coverage-other-run {figures judged in another run do not cover this one} -setup fresh -body {
    olist
    spit $tmp/ledger.txt "array|schematic|lin|nl_pct|mos_tt.cap_typ.27|0.5|PASS\n"
    lassign [cli $tool coverage -ledger $tmp/ledger.txt -open $tmp/open.tcl -spec $tmp/spec.tcl] rc out
    list $rc [regexp {coverage: 0 passed, 9 failed} $out]
} -result {1 1}

# ---- make release -----------------------------------------------------------------------
test release-refuses {release refuses while the list holds a row, naming it} -setup fresh -body {
    olist [orow] [orow row yld figure yield_pct corners mc]
    lassign [cli $tool release -open $tmp/open.tcl -spec $tmp/spec.tcl] rc out
    list $rc [lindex [split $out \n] end]
} -result {1 {release: refused, spec/open.tcl holds 2 row(s): lin, yld}}
test release-empty {an empty list lets a release through} -setup fresh -body {
    olist
    lindex [cli $tool release -open $tmp/open.tcl -spec $tmp/spec.tcl] 0
} -result 0

file delete -force $tmp
cleanupTests

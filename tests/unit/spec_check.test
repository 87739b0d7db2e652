# Unit tests for scripts/spec_check.tcl and scripts/results.tcl.
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts spec_check.tcl]
set checker [file join $root scripts spec_check.tcl]
set realspec [file join $root spec spec.tcl]
# Scratch under the system temp dir, not the repo.
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spec_check_test.[pid]]
set TT mos_tt.cap_typ.27
set SS mos_ss.cap_wcs.85

proc fresh {} {
    file delete -force $::tmp
    file mkdir $::tmp/res
}
proc spit {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}
# Raw results file (lets tests write malformed ones).
proc res {bench corner body {netlist schematic}} {
    spit [results::path $::tmp/res $bench $netlist $corner] \
        "# test\nbench $bench\nnetlist $netlist\ncorner $corner\n$body\n"
}
proc spec {text} {spit $::tmp/spec.tcl "# synthetic spec\n$text"}
# Two-row synthetic spec: one <= corner check, one >= check.
proc spec2 {} {
    spec {
{ id lin brief "NL <= 1 %" checks {{nl_pct <= 1.0}} unit % bench tr cond c revised no }
{ id yld brief "Yield >= 95 %" checks {{yield_pct >= 95 corner}} unit % bench y cond c revised no }
}
}
proc check {args} {
    spec_check::run [dict merge [list -spec $::tmp/spec.tcl -results $::tmp/res \
        -netlist schematic -corners [list $::TT $::SS]] $args]
}
proc counts {r} {list [dict get $r passed] [dict get $r failed] [llength [dict get $r errors]]}
# Run the CLI; return {exitcode output}.
proc cli {args} {
    set rc [catch {exec [info nameofexecutable] $::checker {*}$args 2>@1} out eo]
    if {$rc} {
        set ec [dict get $eo -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    list $rc $out
}
proc cli_std {} {
    cli -spec $::tmp/spec.tcl -results $::tmp/res -netlist schematic -corners "$::TT $::SS"
}
proc allpass {} {
    fresh; spec2
    foreach c [list $::TT $::SS] {
        res tr $c "figure nl_pct 0.5"
        res y $c "figure yield_pct 99"
    }
}

test all-pass {every figure within limits} -setup allpass -body {
    counts [check]
} -result {4 0 0}

test all-pass-cli {CLI exit 0 and summary} -setup allpass -body {
    lassign [cli_std] rc out
    list $rc [lindex [split $out \n] end]
} -result {0 {spec_check: 4 passed, 0 failed, 0 open}}

test line-format {line holds id figure corner brief limit value verdict} -setup allpass -body {
    lindex [dict get [check] lines] 0
} -result {lin | nl_pct | mos_tt.cap_typ.27 | "NL <= 1 %" | <= 1.0 % | 0.5 | PASS}

test fail-le {a figure over a <= limit fails} -setup allpass -body {
    res tr $SS "figure nl_pct 1.01"
    set r [check]
    list [counts $r] [lsearch -inline -all [dict get $r lines] *FAIL]
} -result {{3 1 0} {{lin | nl_pct | mos_ss.cap_wcs.85 | "NL <= 1 %" | <= 1.0 % | 1.01 | FAIL}}}

test fail-cli {CLI exit 1 on a FAIL} -setup allpass -body {
    res tr $SS "figure nl_pct 1.01"
    lassign [cli_std] rc out
    list $rc [lindex [split $out \n] end]
} -result {1 {spec_check: 3 passed, 1 failed, 0 open}}

test limit-inclusive {value equal to the limit passes for both ops} -setup allpass -body {
    res tr $TT "figure nl_pct 1.0"
    res y $TT "figure yield_pct 95"
    counts [check]
} -result {4 0 0}

test fail-ge {a figure under a >= limit fails} -setup allpass -body {
    res y $TT "figure yield_pct 94.9"
    lsearch -inline -all [dict get [check] lines] *FAIL
} -result {{yld | yield_pct | mos_tt.cap_typ.27 | "Yield >= 95 %" | >= 95 % | 94.9 | FAIL}}

test missing-figure {a missing figure is FAIL with value missing} -setup allpass -body {
    res tr $SS "figure other 0.5"
    set r [check]
    list [counts $r] [lsearch -inline -all [dict get $r lines] *FAIL]
} -result {{3 1 0} {{lin | nl_pct | mos_ss.cap_wcs.85 | "NL <= 1 %" | <= 1.0 % | missing | FAIL}}}

test missing-file {a missing results file is FAIL, not a skip} -setup allpass -body {
    file delete [results::path $tmp/res y schematic $SS]
    set r [check]
    list [counts $r] [lsearch -inline -all [dict get $r lines] *FAIL]
} -result {{3 1 0} {{yld | yield_pct | mos_ss.cap_wcs.85 | "Yield >= 95 %" | >= 95 % | missing | FAIL}}}

test missing-file-cli {CLI exit 1 on a missing file} -setup allpass -body {
    file delete [results::path $tmp/res y schematic $SS]
    lindex [cli_std] 0
} -result 1

test other-netlist {a different -netlist reads different files} -setup allpass -body {
    counts [check -netlist extracted]
} -result {0 4 0}

test malformed-value {non-numeric value names file and line} -setup allpass -body {
    set f [res tr $SS "figure nl_pct abc"]
    set r [check]
    list [counts $r] [expr {[dict get $r errors] eq [list "$f:5: figure value 'abc' is not a number"]}]
} -result {{3 0 1} 1}

test malformed-value-cli {CLI prints file:line and exits 2} -setup allpass -body {
    set f [res tr $SS "figure nl_pct abc"]
    lassign [cli_std] rc out
    list $rc [string match "*$f:5: figure value 'abc' is not a number*" $out] \
        [lindex [split $out \n] end]
} -result {2 1 {spec_check: 3 passed, 0 failed, 0 open, 1 malformed results files}}

test malformed-inf {Inf and NaN are not finite numbers} -setup allpass -body {
    set f [res tr $SS "figure nl_pct Inf"]
    set g [res tr $TT "figure nl_pct NaN"]
    lsort [dict get [check] errors]
} -match glob -result {*mos_ss*:5: figure value 'Inf' is not a number* *mos_tt*:5: figure value 'NaN' is not a number*}

test malformed-keyword {unknown line keyword} -setup allpass -body {
    set f [res tr $SS "figure nl_pct 0.5\nfigur x 1"]
    expr {[dict get [check] errors] eq [list "$f:6: unrecognised line 'figur x 1'"]}
} -result 1

test malformed-corner {header corner disagrees with the file name} -setup allpass -body {
    set f [spit [results::path $tmp/res tr schematic $SS] \
        "bench tr\nnetlist schematic\ncorner $TT\nfigure nl_pct 0.5\n"]
    lindex [dict get [check] errors] 0
} -match glob -result "*/tr.schematic.$SS.res:3: corner '$TT' disagrees with file name ('$SS')"

test malformed-corner-cli {CLI exit 2 on header mismatch} -setup allpass -body {
    spit [results::path $tmp/res tr schematic $SS] "bench tr\nnetlist schematic\ncorner $TT\n"
    lindex [cli_std] 0
} -result 2

test malformed-dup {duplicate figure} -setup allpass -body {
    res tr $SS "figure nl_pct 0.5\nfigure nl_pct 0.6"
    lindex [dict get [check] errors] 0
} -match glob -result "*:6: duplicate figure 'nl_pct'"

test malformed-noheader {missing header} -setup allpass -body {
    spit [results::path $tmp/res tr schematic $SS] "bench tr\ncorner $SS\nfigure nl_pct 0.5\n"
    lindex [dict get [check] errors] 0
} -match glob -result "*:3: missing 'netlist' header"

test scope-nominal {nominal checks only the first corner} -setup fresh -body {
    spec {{ id area brief "Area" checks {{area_mm2 <= 0.05 nominal}} unit mm2 bench ar cond c revised no }}
    res ar $TT "figure area_mm2 0.04"
    dict get [check] lines
} -result {{area | area_mm2 | mos_tt.cap_typ.27 | "Area" | <= 0.05 mm2 | 0.04 | PASS}}

test scope-mc {mc checks only the -mc labels; all checks both} -setup fresh -body {
    spec {{ id w brief "W" checks {{y_pct >= 95 mc} {m_mV <= 20 all}} unit x bench w cond c revised no }}
    foreach c [list $TT $SS mc40.$TT] {res w $c "figure y_pct 97\nfigure m_mV 10"}
    set r [check -mc mc40.$TT]
    list [counts $r] [lmap l [dict get $r lines] {lrange [split $l |] 1 2}]
} -result [list {4 0 0} [list {{ y_pct } { mc40.mos_tt.cap_typ.27 }} \
    {{ m_mV } { mos_tt.cap_typ.27 }} {{ m_mV } { mos_ss.cap_wcs.85 }} {{ m_mV } { mc40.mos_tt.cap_typ.27 }}]]

test scope-mc-none {an mc check with no -mc runs is a FAIL, not dropped} -setup fresh -body {
    spec {{ id w brief "W" checks {{y_pct >= 95 mc}} unit x bench w cond c revised no }}
    counts [check]
} -result {0 1 0}

test scope-excluded {-scopes without mc: the mc check is "not run", a FAIL (nothing may be skipped); corner checks still run} -setup fresh -body {
    spec {{ id w brief "W" checks {{y_pct >= 95 mc} {m_mV <= 20 corner}} unit x bench w cond c revised no }}
    foreach c [list $TT $SS] {res w $c "figure m_mV 30"}
    set r [check -scopes {corner nominal all}]
    list [counts $r] [regexp {\| mc \| .*not run.* \| FAIL$} [lindex [dict get $r lines] 0]]
} -result {{0 3 0} 1}

test rows-select {-rows limits the rows checked} -setup allpass -body {
    counts [check -rows yld]
} -result {2 0 0}

test rows-unknown {an unknown row id is an error} -setup allpass -body {
    check -rows nosuch
} -returnCodes error -result {spec_check: no row 'nosuch' in the spec}

test real-spec {the real spec loads and every check is listed, all missing} -setup fresh -body {
    set rows [spec_check::load_spec $realspec]
    set r [spec_check::run [list -spec $realspec -results $tmp/res -netlist schematic \
        -corners [list $TT $SS] -mc mc40.$TT -open none]]
    # nominal area counts once; mc yield once; asymmetry and resolution (all) three
    # times; the other 7 corner checks twice.
    list [llength $rows] [counts $r] [llength [lsearch -all [dict get $r lines] *missing*]]
} -result {9 {0 22 0} 22}

test real-spec-pass {real spec, area row passing via the CLI} -setup fresh -body {
    results::write [results::path $tmp/res array_area schematic $TT] array_area schematic $TT {area_mm2 0.04}
    cli -spec $realspec -results $tmp/res -netlist schematic -corners $TT $SS -rows area
} -result {0 {area | area_mm2 | mos_tt.cap_typ.27 | "Array area: <= 0.05 mm2" | <= 0.065 mm2 | 0.04 | PASS
spec_check: 1 passed, 0 failed, 0 open}}

# Malformed spec tables: each must raise a clear error naming the problem.
foreach {name text msg} {
    key-missing {{ id a brief b checks {{f <= 1}} unit u bench b cond c }} "row 1 (a): missing key 'revised'"
    key-unknown {{ id a brief b checks {{f <= 1}} unit u bench b cond c revised no extra 1 }} "row 1 (a): unknown key 'extra'"
    bad-op      {{ id a brief b checks {{f < 1}} unit u bench b cond c revised no }} "row 1 (a): check {f < 1}: op '<' is not <= or >="
    bad-limit   {{ id a brief b checks {{f <= one}} unit u bench b cond c revised no }} "row 1 (a): check {f <= one}: limit 'one' is not a number"
    bad-scope   {{ id a brief b checks {{f <= 1 sometimes}} unit u bench b cond c revised no }} "row 1 (a): check {f <= 1 sometimes}: scope 'sometimes' is not corner, mc, nominal or all"
    bad-check   {{ id a brief b checks {{f <=}} unit u bench b cond c revised no }} "row 1 (a): check {f <=} is not {figure op limit ?scope?}"
    odd-dict    {{ id a brief }} "row 1 is not a dict"
    dup-id      {{ id a brief b checks {{f <= 1}} unit u bench b cond c revised no } { id a brief b checks {{f <= 1}} unit u bench b cond c revised no }} "row 2 (a): duplicate id"
    unbalanced  {id a brief "b} "not a valid Tcl list (unbalanced braces or quotes?)"
    empty       "" "no rows"
} {
    test spec-$name "malformed spec: $name" -setup fresh -body {
        spec $text
        list [catch {spec_check::load_spec $tmp/spec.tcl} m] $m
    } -result [list 1 "$tmp/spec.tcl: $msg"]
}

test spec-never-eval {spec text is data: a command in it is not run} -setup fresh -body {
    spec {[file mkdir $::tmp/pwned]}
    catch {spec_check::load_spec $tmp/spec.tcl}
    file exists $tmp/pwned
} -result 0

test spec-bad-cli {CLI exits 2 on a malformed spec} -setup fresh -body {
    spec {{ id a brief b checks {{f < 1}} unit u bench b cond c revised no }}
    cli_std
} -result [list 2 "$tmp/spec.tcl: row 1 (a): check {f < 1}: op '<' is not <= or >="]

test cli-usage {CLI exits 2 when a required option is missing} -body {
    lindex [cli -spec $realspec] 0
} -result 2

test write-read {results::write output reads back} -setup fresh -body {
    set f [results::path $tmp/res b schematic $TT]
    results::write $f b schematic $TT {x 1.5 y -2e-3}
    results::read $f
} -result {x 1.5 y -2e-3}

test write-rejects {results::write refuses non-numbers and a wrong name} -setup fresh -body {
    list [catch {results::write [results::path $tmp/res b schematic $TT] b schematic $TT {x abc}}] \
         [catch {results::write [results::path $tmp/res b schematic $TT] b schematic $SS {x 1}}]
} -result {1 1}

file delete -force $tmp
cleanupTests

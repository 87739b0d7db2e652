# scripts/edges.tcl (every figure gate just inside and just past its limit) passes on the
# tree and fails on planted faults in the gates it tries: a `<` for `<=`, a scope ignored,
# negative figures let through, the cross-view tolerance compared with `<`, a listed pass
# not failed.
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] edges_test.[pid]]
# a copy of the gates with one substitution in one file; -> {exit-code output}
proc planted {file from to} {
    file delete -force $::tmp
    file mkdir $::tmp/scripts $::tmp/spec
    foreach f {spec_check results open_list views_lib ci_lib edges} { file copy $::root/scripts/$f.tcl $::tmp/scripts }
    foreach f {spec open} { file copy $::root/spec/$f.tcl $::tmp/spec }
    if {$file ne ""} {
        set h [open $::tmp/$file]; set t [read $h]; close $h
        if {[string first $from $t] < 0} { error "planted: '$from' not in $file" }
        set h [open $::tmp/$file w]; puts -nonewline $h [string map [list $from $to] $t]; close $h
    }
    set rc [catch {exec [info nameofexecutable] $::tmp/scripts/edges.tcl 2>@1} out]
    list $rc $out
}
proc summary {r} { lindex [regexp -inline {edges: \d+ passed, \d+ failed} [lindex $r 1]] 0 }
test edges-clean {every edge case holds on the tree} -body {
    set r [planted "" "" ""]; list [lindex $r 0] [string match "*, 0 failed" [summary $r]]
} -result {0 1}
test edges-lt {`<` for `<=` in the spec check fails the at-the-limit cases} -body {
    set r [planted scripts/spec_check.tcl {$value <= $lim : $value >= $lim} {$value < $lim : $value > $lim}]
    list [lindex $r 0] [string match "*FAIL edge nonlinearity/nl_pct <= 1.0 (corner) at the limit*" [lindex $r 1]]
} -result {1 1}
test edges-scope {a nominal check judged at every corner fails the scope cases} -body {
    set r [planted scripts/spec_check.tcl {nominal {lindex $corners 0}} {nominal {set corners}}]
    list [lindex $r 0] [string match "*FAIL edge area/area_mm2 <= 0.065 (nominal) one unit past (0.066) at mos_ss.cap_wcs.85*" [lindex $r 1]]
} -result {1 1}
test edges-negative {negative figures let through fail the malformed cases} -body {
    set r [planted scripts/results.tcl {if {$value < 0 && [nonneg $name]}} {if {0}}]
    list [lindex $r 0] [string match "*FAIL edge negative droop_mV rejected*" [lindex $r 1]]
} -result {1 1}
test edges-xview {the cross-view tolerance taken as a strict bound fails} -body {
    set r [planted scripts/views_lib.tcl {$mx <= $tol_mV} {$mx < $tol_mV}]
    list [lindex $r 0] [string match "*FAIL edge cross-view L1 difference at the tolerance*" [lindex $r 1]]
} -result {1 1}
test edges-address {a winner criterion blind to the address fails} -body {
    set r [planted scripts/views_lib.tcl {[dict get $x adr] == [dict get $b adr]} {1}]
    list [lindex $r 0] [string match "*FAIL edge cross-view address differs*" [lindex $r 1]]
} -result {1 1}
test edges-openlist {a listed pass not failed fails the open-list case} -body {
    set r [planted scripts/open_list.tcl {"FAIL (listed in spec/open.tcl but passes: take it off spec/open.tcl)"} {"PASS"}]
    list [lindex $r 0] [string match "*FAIL edge open list: figure passes at mos_tt.cap_typ.27 (listed)*" [lindex $r 1]]
} -result {1 1}
file delete -force $tmp
cleanupTests

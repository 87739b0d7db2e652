# CI form of the element v2 prototype (make proto-ci): candidate C at typical on
# the transfer subset (stored 0.3, 0.9, 1.5 V), its gain held against the hand
# analysis (sizing/v2_estimates.tcl, +-10 %), and the brief's planted fault
# (C1 +30 % against C2) on the same subset, whose asymmetry must exceed the
# spec row's limit. The prototype is not a signed-off view: its figures are
# printed, the rows are judged on element v2's own benches (issue 16).
#   tclsh sizing/proto/ci.tcl ?-jobs 2? ?-work build/proto_ci? ?-results results/proto_ci?
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root scripts results.tcl]
source [file join $root scripts spec_check.tcl]
source [file join $here figs.tcl]
array set o {-jobs 2 -work build/proto_ci -results results/proto_ci}
foreach {k v} $argv { if {![info exists o($k)]} { puts stderr "proto-ci: unknown option $k"; exit 2 }; set o($k) $v }
foreach row [spec_check::load_spec [file join $root spec spec.tcl]] {
    foreach c [dict get $row checks] { set LIM([lindex $c 0]) [lindex $c 2] }
}
namespace eval ::est { variable est }
namespace eval ::est [list source [file join $root sizing v2_estimates.tcl]]
# the typical corner: the spec's conditions (spec/spec.tcl)
set corner [dict get [spec_check::conditions [file join $root spec spec.tcl]] typical]
set plan {0.3 0.9 1.5}
file delete -force $o(-results)
set pass 0; set fail 0
proc verdict {ok what} {
    puts "proto-ci: [expr {$ok ? "PASS" : "FAIL"}] $what"
    if {$ok} { incr ::pass } else { incr ::fail }
}
foreach fault {"" c1_plus30} {
    set args [list -cands C -corners $corner -parts transfer -plan $plan -jobs $o(-jobs) -work $o(-work) -results $o(-results)]
    if {$fault ne ""} { lappend args -fault $fault }
    if {[catch {exec -ignorestderr [info nameofexecutable] [file join $here run.tcl] {*}$args 2>@1} out]} { puts $out }
    puts $out
    set tag [expr {$fault eq "" ? "schematic" : "schematic_$fault"}]
    set f [results::path $o(-results) proto_C $tag $corner]
    if {[catch {results::read $f} figs]} { verdict 0 "$tag: no results ($figs)"; continue }
    if {$fault eq ""} {
        set g [dict get $figs gain]; set r [expr {$g/$::est::est(gain)}]
        verdict [proto::ratio_ok $g $::est::est(gain) 0.9 1.1] "gain [format %.4f $g] against the hand analysis's [format %.4f $::est::est(gain)] (ratio [format %.3f $r], 0.9..1.1)"
    } else {
        set a [dict get $figs asym_mV]
        verdict [proto::caught $a $LIM(asym_mV)] "planted C1 +30 %: asymmetry [format %.2f $a] mV must exceed the row's $LIM(asym_mV) mV"
    }
}
puts "proto_ci: $pass passed, $fail failed"
exit [expr {$fail > 0}]

# CI short form of the WTA and array benches: the WTA at typical and two
# extremes plus a 40-sample Monte Carlo (CI margin/L1 sets), the 8x4 array
# searching one CI pattern at typical (the near tie with all seven losers at
# the margin: ~5 min of one core, operating point then the case; more
# patterns do not fit CI's 60 minutes on two cores, `make array` runs them),
# the spec check of the rows they measure, and the planted WTA fault, which
# must FAIL its row.
#   tclsh scripts/ci_array.tcl ?-results results/ci_array? ?-jobs N?
# Ends with "array: N passed, M failed".
set root [file normalize [file join [file dirname [info script]] ..]]
array set o [list -results results/ci_array -jobs "" -cases {near20all_03}]
foreach {k v} $argv { set o($k) $v }
set corners {mos_tt.cap_typ.27 mos_ss.cap_wcs.85 mos_ff.cap_bcs.-40}
set jobs [expr {$o(-jobs) eq "" ? "" : "-jobs $o(-jobs)"}]
set pass 0; set fail 0
source [file join $root scripts ci_lib.tcl]
proc bench {name args} {
    global root o jobs
    step "$name $args" [list tclsh $root/scripts/run_bench.tcl -bench $name -results $o(-results) {*}$jobs {*}$args]
}
proc check {what args} {
    global root o pass fail
    lassign [step "spec check, $what" [list tclsh $root/scripts/spec_check.tcl -spec $root/spec/spec.tcl \
        -results $o(-results) {*}$args]] rc out
    if {$rc == 0 && [regexp {spec_check: (\d+) passed, 0 failed} $out -> n] && $n > 0} { incr pass } else { incr fail }
    return $out
}
file delete -force $o(-results)
set mc mc40.mos_tt.cap_typ.27
foreach args [list [list -corners $corners -points ci] [list -corners $mc -points ci]] {
    lassign [bench wta_resolution {*}$args] rc
    if {$rc} { incr fail } else { incr pass }
}
check "WTA, 3 corners and $mc" -netlist schematic -corners $corners -mc $mc -rows wta_margin
# the array: the CI cases at typical; every winner and address right
lassign [bench search_timing -corners mos_tt.cap_typ.27 -points $o(-cases)] rc out
if {$rc || ![regexp {wrong=0} $out]} { puts "array: a pattern was wrong or did not finish"; incr fail } else { incr pass }
check "search decision, typical" -netlist schematic -corners mos_tt.cap_typ.27 -rows decision
# planted fault: MP1 of word 0 at 0.3 x W must fail the WTA row
lassign [bench wta_resolution -corners mos_tt.cap_typ.27 -fault wta_p1_x0p3 -points ci] rc
lassign [step "spec check, fault wta_p1_x0p3 (must fail wta_margin)" [list tclsh $root/scripts/spec_check.tcl \
    -spec $root/spec/spec.tcl -results $o(-results) -netlist schematic_wta_p1_x0p3 \
    -corners mos_tt.cap_typ.27 -rows wta_margin -scopes {corner nominal all}]] rc2 out
if {$rc == 0 && $rc2 == 1 && [regexp {\| FAIL} $out] && ![regexp {missing} $out]} {
    puts "fault wta_p1_x0p3: caught by wta_margin"; incr pass
} else {
    puts "fault wta_p1_x0p3: NOT caught by wta_margin"; incr fail
}
puts "array: $pass passed, $fail failed"
exit [expr {$fail > 0}]

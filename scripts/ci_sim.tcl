# CI short form of the cell benches (5 x 5 operand grid; the datasheet runs 7 x 7):
# every bench of the storage element and
# the differencing cell at typical and two extremes, the spec check on the
# rows they measure, and the planted faults, which must FAIL their row.
#   tclsh scripts/ci_sim.tcl ?-results results/ci? ?-jobs N?
# Ends with "sim: N passed, M failed, K open" (K: checks with a miss listed in spec/open.tcl).
set root [file normalize [file join [file dirname [info script]] ..]]
array set o [list -results results/ci -jobs "" -grid 5]
foreach {k v} $argv { set o($k) $v }
# corners, Monte Carlo counts: the spec's conditions (spec/spec.tcl)
source [file join $root scripts spec_check.tcl]
set COND [spec_check::conditions [file join $root spec spec.tcl]]
set corners [dict get $COND ci_corners]
set tt [lindex $corners 0]
set jobs [expr {$o(-jobs) eq "" ? "" : "-jobs $o(-jobs)"}]
set pass 0; set fail 0; set nopen 0
source [file join $root scripts ci_lib.tcl]
# one run_bench at a time (step waits for it): its work dir build/sim/<bench>/<tag> has no
# other user; inside it bench::run gives each parallel ngspice its own folder
proc bench {name args} {
    global root o jobs corners
    step "$name" [list tclsh $root/scripts/run_bench.tcl -bench $name -results $o(-results) {*}$jobs {*}$args]
}
file delete -force $o(-results)
# clean design: every bench at three corners
foreach b {store_droop absdiff_transfer absdiff_resolution} {
    lassign [bench $b -corners $corners -grid $o(-grid)] rc
    if {$rc} { incr fail } else { incr pass }
}
# spec check of the rows these benches measure
lassign [step "spec check, schematic" [list tclsh $root/scripts/spec_check.tcl -spec $root/spec/spec.tcl \
    -results $o(-results) -netlist schematic -corners $corners -rows {range nonlinearity asymmetry resolution droop}]] rc out
if {$rc == 0 && [regexp {spec_check: (\d+) passed, 0 failed} $out -> n] && $n > 0} { incr pass } else { incr fail }
if {[regexp {, ([1-9]\d*) open} $out -> k]} { incr nopen }
# Monte Carlo, mc_samples of the spec at its mc_corner, fixed seed: asymmetry and resolution (CI point sets)
set mc mc[dict get $COND mc_samples].[dict get $COND mc_corner]
# the planted fault's Monte Carlo: mc_fault_samples samples
set mcf mc[dict get $COND mc_fault_samples].[dict get $COND mc_corner]
set nfail0 $fail
lassign [bench absdiff_transfer -corners $mc -points transfer_mc_ci] rc; if {$rc} { incr fail }
lassign [bench absdiff_resolution -corners $mc -points resolution_ci] rc; if {$rc} { incr fail }
if {$fail == $nfail0} {
    lassign [step "spec check, Monte Carlo $mc" [list tclsh $root/scripts/spec_check.tcl -spec $root/spec/spec.tcl \
        -results $o(-results) -netlist schematic -corners $tt -mc $mc -rows {asymmetry resolution}]] rc out
    if {$rc == 0 && [regexp {spec_check: (\d+) passed, 0 failed} $out -> n] && $n >= 4} { incr pass } else { incr fail }
    if {[regexp {, ([1-9]\d*) open} $out -> k]} { incr nopen }
}
# planted faults: each must fail its row (and the run must produce figures)
foreach {fault b pts row fig} {
    c1_plus30 absdiff_transfer transfer_mc asymmetry    asym_mV
    c3_half   absdiff_transfer diagonal    nonlinearity nl_pct
    sw_x4     store_droop      transfer    droop        droop_mV
    c1_plus30 absdiff_transfer mc          asymmetry    asym_mV
} {
    # mc: the Monte Carlo check itself must catch the fault ($mcf: mc_fault_samples samples)
    set cn [expr {$pts eq "mc" ? $mcf : $tt}]
    set mcopt [expr {$pts eq "mc" ? [list -mc $cn] : {}}]
    if {$pts eq "mc"} { set pts transfer_mc_ci }
    lassign [bench $b -corners $cn -fault $fault -points $pts] rc
    lassign [step "spec check, fault $fault at $cn (must fail $row)" [list tclsh $root/scripts/spec_check.tcl \
        -spec $root/spec/spec.tcl -results $o(-results) -netlist schematic_$fault \
        -corners $cn {*}$mcopt -rows $row -open none]] rc2 out
    # caught: the check failed the row's figure on a measured value
    if {$rc == 0 && $rc2 == 1 && [caught $out $fig]} {
        puts "fault $fault: caught by $row"; incr pass
    } else {
        puts "fault $fault: NOT caught by $row"; incr fail
    }
}
puts "sim: $pass passed, $fail failed, $nopen open"
exit [expr {$fail > 0}]

# CI short form of the WTA, array and word-current benches, each row measured as its
# condition says, at typical and the two CI extremes:
#  - WTA (wta_resolution, CI margin set): the margin resolved inside the WTA's decision
#    budget, swept down, at the three corners; Monte Carlo yield at 20 mV (mc_samples of spec/spec.tcl's conditions);
#  - the 8x4 array (search_timing, stored values preset): the CI patterns, at least two at
#    typical and one at each extreme (-cases_tt, -cases_x); every winner, address and valid
#    right (acceptance criterion array_winner) and the decision row, worst pattern;
#  - the word current (word_current: drivers and the WTA's share counted, idle beside it)
#    at the three corners; its independent check: the whole array's own supply current on
#    the first typical CI pattern against the word bench on the same operands
#    (word_current_case, first cycle), within -i_tol (relative); the idle current against
#    the array's operating point (phases parked) at each corner, within -i_tol;
#  - the planted WTA fault, which must FAIL its row.
# Every verdict goes through the open list (spec/open.tcl): a listed miss is OPEN.
#   tclsh scripts/ci_array.tcl ?-results results/ci_array? ?-jobs N? ?-cases_tt "a b"? ?-cases_x "c"?
# Ends with "array: N passed, M failed, K open".
set root [file normalize [file join [file dirname [info script]] ..]]
# corners, Monte Carlo count, the independent checks' tolerance: the spec's conditions (spec/spec.tcl)
source [file join $root scripts spec_check.tcl]
set COND [spec_check::conditions [file join $root spec spec.tcl]]
array set o [list -results results/ci_array -jobs "" -cases_tt {near20all_03 exact_01} -cases_x {near20all_03} -i_tol [dict get $COND indep_tol]]
foreach {k v} $argv {
    if {![info exists o($k)]} { puts stderr "ci_array: unknown option $k"; exit 2 }
    set o($k) $v
}
if {[llength $o(-cases_tt)] < 2 || [llength $o(-cases_x)] < 1} { puts stderr "ci_array: two typical patterns and one per extreme at least"; exit 2 }
set corners [dict get $COND ci_corners]
set tt [lindex $corners 0]
set jobs [expr {$o(-jobs) eq "" ? "" : "-jobs $o(-jobs)"}]
set pass 0; set fail 0; set nopen 0
source [file join $root scripts ci_lib.tcl]
source [file join $root scripts open_list.tcl]
source [file join $root scripts results.tcl]
set OPEN [openlist::load]
set RUN [openlist::run]
proc bench {name args} {
    global root o jobs
    step "$name $args" [list tclsh $root/scripts/run_bench.tcl -bench $name -results $o(-results) {*}$jobs {*}$args]
}
proc tally {v} {
    if {$v eq "PASS"} { incr ::pass } elseif {$v eq "OPEN"} { incr ::nopen } else { incr ::fail }
}
# a spec check: passes with no FAIL (listed misses are OPEN)
proc check {what args} {
    global root o pass fail nopen RUN
    lassign [step "spec check, $what" [list tclsh $root/scripts/spec_check.tcl -spec $root/spec/spec.tcl \
        -results $o(-results) -run $RUN {*}$args]] rc out
    if {$rc == 0 && [regexp {spec_check: (\d+) passed, 0 failed, (\d+) open} $out -> n k] && $n + $k > 0} {
        if {$n > 0} { incr pass }
        if {$k > 0} { incr nopen }
    } else { incr fail }
    return $out
}
file delete -force $o(-results)
set mc mc[dict get $COND mc_samples].[dict get $COND mc_corner]
foreach args [list [list -corners $corners -points ci] [list -corners $mc -points ci]] {
    lassign [bench wta_resolution {*}$args] rc
    if {$rc} { incr fail } else { incr pass }
}
check "WTA, 3 corners and $mc" -netlist schematic -corners $corners -mc $mc -rows wta_margin
# the array: the CI patterns at typical, then the two extremes at once (a corner's
# operating point starts from typical's; each corner's decks on their own cores)
lassign [bench search_timing -corners $tt -points $o(-cases_tt)] rc1
set half [expr {$o(-jobs) eq "" ? "" : [list -jobs [expr {max(1, $o(-jobs)/2)}]]}]
set sx {}
foreach c [lrange $corners 1 end] {
    # its own work dir (the DUT netlist is written per process), seeded with typical's point:
    # one folder per worker, the two extremes run side by side (steps) and share none
    set w [file join $root build sim_[string map {. _ - m} $c]]
    set wd [file join $w search_timing schematic]
    file delete -force $w; file mkdir $wd
    set op [file join $root build sim search_timing schematic arr_op_[string map {. _ - m} $tt].inc]
    if {[file exists $op]} { file copy $op $wd }
    lappend sx "search_timing -corners $c -points $o(-cases_x)" [list tclsh $root/scripts/run_bench.tcl -bench search_timing \
        -results $o(-results) -work $w {*}$half -corners $c -points $o(-cases_x)]
}
set rc2 0
foreach r [steps {*}$sx] { if {[lindex $r 0]} { set rc2 1 } }
if {$rc1 || $rc2} { incr fail }
foreach c $corners {
    set f [results::path $o(-results) search_timing schematic $c]
    set wrong [expr {[file exists $f] && ![catch {results::read $f} figs] && [dict exists $figs wrong] ? [dict get $figs wrong] : "not measured"}]
    set v [openlist::judge $OPEN array_winner wrong schematic $c $RUN [expr {$wrong eq "0" || $wrong == 0.0}] $wrong]
    puts "array_winner | wrong | $c | patterns with a wrong or missing winner, address or valid | $wrong | $v"
    tally $v
}
check "search decision, worst CI pattern, 3 corners" -netlist schematic -corners $corners -rows decision
# the word current at the three corners, then its independent check at typical
lassign [bench word_current -corners $corners -points ci] rc
if {$rc} { incr fail }
check "word current, 3 corners" -netlist schematic -corners $corners -rows current
set cs [lindex $o(-cases_tt) 0]
lassign [bench word_current_case -corners $tt -points $cs] rc
if {$rc} { incr fail }
tally [expr {[indep "word current, independent check at $tt on $cs (array: one search, phase sources' charge; word bench: first cycle, phase buffers)" \
    [results::path $o(-results) search_timing schematic $tt] i_arr_word_${cs}_uA \
    [results::path $o(-results) word_current_case_$cs schematic $tt] i_case_first_uA $o(-i_tol)] ? "PASS" : "FAIL"}]
# the idle current, independently: the array's operating point (phases parked, WTA in
# reset) / 8 against the word bench's idle figure, at every corner both ran
foreach c $corners {
    tally [expr {[indep "idle current, independent check at $c (array: operating point)" \
        [results::path $o(-results) search_timing schematic $c] i_idle_arr_word_uA \
        [results::path $o(-results) word_current schematic $c] i_idle_uA $o(-i_tol)] ? "PASS" : "FAIL"}]
}
# planted fault: MP1 of word 0 at 0.3 x W must fail the WTA row on a measured figure
lassign [bench wta_resolution -corners $tt -fault wta_p1_x0p3 -points ci] rc
lassign [step "spec check, fault wta_p1_x0p3 (must fail wta_margin)" [list tclsh $root/scripts/spec_check.tcl \
    -spec $root/spec/spec.tcl -results $o(-results) -netlist schematic_wta_p1_x0p3 \
    -corners $tt -rows wta_margin -scopes {corner nominal all} -open none]] rc2 out
if {$rc == 0 && $rc2 == 1 && [caught $out wta_margin_mV]} {
    puts "fault wta_p1_x0p3: caught by wta_margin"; incr pass
} else {
    puts "fault wta_p1_x0p3: NOT caught by wta_margin"; incr fail
}
puts "array: $pass passed, $fail failed, $nopen open"
exit [expr {$fail > 0}]

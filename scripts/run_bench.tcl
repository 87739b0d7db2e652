# ngspice fallback runner: runs a bench over corners and writes results files
# for the spec checker.
#   tclsh scripts/run_bench.tcl -bench absdiff_transfer -corners {mos_tt.cap_typ.27 ...}
#       ?-netlist schematic? ?-fault c1_plus30? ?-results results? ?-work build/sim?
#       ?-grid 7? ?-points transfer? ?-seed 11 (mc_seed)? ?-jobs N? ?-set {t_sample_s 80e-9}?
# Monte Carlo: a corner label mcN.mos_tt.cap_typ.27 runs N samples.
package require math::statistics
source [file join [file dirname [info script]] bench_lib.tcl]
source [file join $::root scripts spec_check.tcl]
namespace eval tb {}
foreach f [glob [file join $::root xschem tb *.tcl]] { source $f }

# the default corner (typical) and the Monte Carlo seed: the spec's conditions
set COND [spec_check::conditions [file join $::root spec spec.tcl]]
array set o [list -bench "" -corners [dict get $COND typical] -netlist schematic -fault "" -results results \
             -work build/sim -grid 7 -points transfer -seed [dict get $COND mc_seed] -jobs "" -set ""]
foreach {k v} $argv {
    if {![info exists o($k)]} { puts stderr "run_bench: unknown option $k"; exit 2 }
    set o($k) $v
}
# every corner label checked before anything runs (a bad one lists the valid values)
foreach c $o(-corners) { if {[catch {bench::corner $c} e]} { puts stderr "run_bench: $e"; exit 2 } }
if {$o(-jobs) eq ""} { set o(-jobs) [expr {min(8, [exec nproc])}] }
set bench::jobs $o(-jobs)
if {[info procs tb::$o(-bench)] eq ""} { puts stderr "run_bench: no bench '$o(-bench)'"; exit 2 }
# limits the benches need come from the spec table
foreach row [spec_check::load_spec [file join $::root spec spec.tcl]] {
    foreach ch [dict get $row checks] { set LIM([lindex $ch 0]) [lindex $ch 2] }
}
array set S [bench::sizes]
# -set {key value ...}: what-if runs on bench-level quantities (phase times)
foreach {k v} $o(-set) { if {![info exists S($k)]} { puts stderr "run_bench: no size $k"; exit 2 }; set S($k) $v }
set opts [dict create grid $o(-grid) points $o(-points) seed $o(-seed) nl_limit $LIM(nl_pct)]
set tag [expr {$o(-fault) eq "" ? $o(-netlist) : "$o(-netlist)_$o(-fault)"}]
set rc 0
foreach c $o(-corners) {
    set t0 [clock milliseconds]
    # this process's folder: a caller running benches side by side gives each its own -work
    # (ci_array); the parallel decks inside get their own folders from bench::run
    set dir [file join $o(-work) $o(-bench) $tag]
    file mkdir $dir $o(-results)
    if {[catch {tb::$o(-bench) [array get S] $c $o(-netlist) $o(-fault) $dir $o(-results) $opts} figs]} {
        puts "run_bench: $o(-bench) $c: ERROR $figs"
        if {[info exists ::env(KENMATCH_DEBUG)]} { puts $::errorInfo }
        set rc 1
        continue
    }
    set line "$o(-bench) $tag $c:"
    dict for {k v} $figs { append line " $k=[format %.4g $v]" }
    puts "$line ([expr {([clock milliseconds]-$t0)/1000.0}] s)"
}
exit $rc

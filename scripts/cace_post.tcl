# Post-processing of CACE runs with the fallback runner's own procs, so both
# runners compute a figure the same way. Called by cace/scripts/*.py:
#   tclsh scripts/cace_post.tcl transfer < rows    rows: "va vb o0 o1 ok" per point
# prints "name value" lines (gain, offset_mV, nl_pct, asym_mV as tb::transfer_figs).
source [file join [file dirname [file normalize [info script]]] bench_lib.tcl]
namespace eval tb {}
source [file join $::root xschem tb absdiff.tcl]
set mode [lindex $argv 0]
set rows {}
foreach l [split [read stdin] \n] {
    if {![llength $l]} continue
    lassign $l a b o0 o1 ok
    if {[llength $l] != 5 || !$ok || ![string is double -strict $o0] || ![string is double -strict $o1]} {
        puts stderr "cace_post: point '$l' failed (ngspice gave up twice)"; exit 1
    }
    lappend rows [list 0 $a $b [expr {$o1-$o0}]]
}
switch $mode {
    transfer {
        dict for {k v} [tb::transfer_figs $rows] { puts "$k $v" }
        puts "points [llength $rows]"
    }
    default { puts stderr "cace_post: unknown mode '$mode'"; exit 2 }
}

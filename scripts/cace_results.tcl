# CACE run folders -> results files for scripts/spec_check.tcl
# (docs/results-format.md): DIR/<bench>.<netlist>.<corner>.res, corner
# mos_XX.cap_YYY.T. Values come from CACE's simulation_summary.csv of each
# parameter (one row per condition set), the conditions from the run's
# conditions.yaml; CACE results in base units are scaled to the spec's units
# (scripts/cace_lib.tcl). A list result (several values in one simulation)
# gives its worst (largest) value. Runs at a VDD other than nominal are not
# converted (the corner label has no supply).
#   tclsh scripts/cace_results.tcl -runs {build/cace/runs ...} -results results/cace ?-netlist schematic?
# Each -runs folder (one per datasheet: paths.runs is build/cace/runs/<cell>): its newest RUN_* is read.
package require csv
source [file join [file dirname [file normalize [info script]]] cace_lib.tcl]
source [file join $::root scripts results.tcl]
source [file join $::root scripts bench_lib.tcl]

array set o {-runs "" -results results/cace -netlist schematic}
foreach {k v} $argv {
    if {![info exists o($k)]} { puts stderr "cace_results: unknown option $k"; exit 2 }
    set o($k) $v
}
array set S [bench::sizes]

# flat "key: value" YAML (CACE's conditions.yaml)
proc read_conditions {f} {
    set ch [open $f]; set d {}
    foreach l [split [read $ch] \n] {
        if {[regexp {^(\w+):\s*(.*)$} $l -> k v]} { dict set d $k [string trim $v "'\""] }
    }
    close $ch
    return $d
}
# a CSV cell: "1.2e-03" or "[a, b, c]" -> worst (largest) value
proc cell_value {s} {
    if {[string first … $s] >= 0} { error "truncated list '$s' in the summary" }
    set l [split [string trim $s {[] }] ,]
    set vs {}
    foreach x $l { set x [string trim $x]; if {![string is double -strict $x]} { error "bad value '$s'" }; lappend vs $x }
    tcl::mathfunc::max {*}$vs
}

set figs {}
set rc 0
foreach rd $o(-runs) {
    set run [lindex [lsort [glob -nocomplain -type d [file join $rd RUN_*]]] end]
    if {$run eq ""} { puts stderr "cace_results: no RUN_* in $rd"; set rc 1; continue }
    foreach pdir [glob -nocomplain -type d [file join $run parameters *]] {
        set param [file tail $pdir]
        set csvf [file join $pdir simulation_summary.csv]
        if {![file exists $csvf]} { puts stderr "cace_results: $param: no simulation_summary.csv in $pdir (the parameter failed to run)"; set rc 1; continue }
        set ch [open $csvf]; set lines [split [string trim [read $ch]] \n]; close $ch
        set head [csv::split [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            set row [csv::split $line]
            set rname [lindex $row 0]
            set cf [file join $pdir $rname conditions.yaml]
            # collated runs: the conditions of the first member
            if {![file exists $cf]} { set cf [lindex [lsort [glob [file join $pdir $rname * conditions.yaml]]] 0] }
            set c [read_conditions $cf]
            set cell [file rootname [file tail [dict get $c DUT_path]]]
            if {abs([dict get $c vdd] - $S(vdd_V)) > 1e-9} {
                puts "cace_results: $cell $param $rname at VDD [dict get $c vdd] V: not converted (nominal $S(vdd_V) V only)"
                continue
            }
            set label [dict get $c corner].[dict get $c cap_corner].[expr {int([dict get $c temperature])}]
            foreach name [lrange $head 1 end] val [lrange $row 1 end] {
                if {![dict exists $cace::sheets $cell $param]} break
                set m [cace::figure_of $cell $param $name]
                if {$m eq ""} continue
                lassign $m bench fig scale
                if {[catch {cell_value $val} v]} { puts stderr "cace_results: $cell $param $rname $name: $v"; set rc 1; continue }
                dict set figs $bench $label $fig [expr {$v*$scale}]
            }
        }
    }
}
dict for {bench byc} $figs {
    dict for {label fd} $byc {
        set p [results::path $o(-results) $bench $o(-netlist) $label]
        results::write $p $bench $o(-netlist) $label $fd
        set line "$bench $o(-netlist) $label:"
        dict for {k v} $fd { append line " $k=[format %.4g $v]" }
        puts $line
    }
}
exit $rc

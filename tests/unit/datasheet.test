# Unit tests for scripts/datasheet.tcl: the datasheet is computed from the
# results files, a value over its limit reads FAIL, fault runs are ignored.
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set argv0 test
source [file join $root scripts datasheet.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_test.[pid]]

proc fresh {} { file delete -force $::tmp; file mkdir $::tmp/res }
proc res {bench netlist corner figs} {
    results::write [results::path $::tmp/res $bench $netlist $corner] $bench $netlist $corner $figs
}
proc row {id fig} {
    datasheet::write [list $::tmp/res] $::tmp/ds.md
    set f [open $::tmp/ds.md]; set t [read $f]; close $f
    foreach l [split $t \n] {
        # escaped pipes inside the brief are not column separators
        set l [string map [list "\\|" /] $l]
        if {[string match "| $id | *| $fig |*" $l]} { return [lrange [split $l |] 5 7] }
    }
    return "no row"
}

test ds-minmax {min / typical / max over the corners, typical from the tt file} -setup fresh -body {
    res store_droop schematic mos_tt.cap_typ.27 {droop_mV 2.5}
    res store_droop schematic mos_ss.cap_wcs.85 {droop_mV 3.5}
    res store_droop schematic mos_ff.cap_bcs.-40 {droop_mV 1.5}
    string trim [lindex [row droop droop_mV] 0]
} -result {1.5 / 2.5 / 3.5 (3, PASS)}

test ds-fail {a corner over the limit makes the cell FAIL (planted)} -setup fresh -body {
    res store_droop schematic mos_tt.cap_typ.27 {droop_mV 2.5}
    res store_droop schematic mos_ss.cap_wcs.85 {droop_mV 5.5}
    string trim [lindex [row droop droop_mV] 0]
} -result {2.5 / 2.5 / 5.5 (2, FAIL)}

test ds-ge {a >= row fails on its minimum} -setup fresh -body {
    res absdiff_range schematic mos_tt.cap_typ.27 {range_lo 0.3 range_hi 1.5}
    res absdiff_range schematic mos_ss.cap_wcs.85 {range_lo 0.3 range_hi 1.4}
    string trim [lindex [row range range_hi] 0]
} -result {1.4 / 1.5 / 1.5 (2, FAIL)}

test ds-fault-ignored {planted-fault runs and missing views do not count} -setup fresh -body {
    res store_droop schematic mos_tt.cap_typ.27 {droop_mV 2.5}
    res store_droop schematic_sw_x4 mos_tt.cap_typ.27 {droop_mV 9.0}
    lmap c [row droop droop_mV] { string trim $c }
} -result {{2.5 / 2.5 / 2.5 (1, PASS)} - {not measured}}

test ds-open {a FAIL or an unmeasured cell whose figure stands on spec/open.tcl reads OPEN; others count as failures} -setup fresh -body {
    res word_current schematic mos_tt.cap_typ.27 {i_word_uA 66.0}
    res store_droop schematic mos_tt.cap_typ.27 {droop_mV 9.0}
    set n [datasheet::write [list $::tmp/res] $::tmp/ds.md]
    list [lmap c [row current i_word_uA] { string trim $c }] [string trim [lindex [row droop droop_mV] 0]] [expr {$n > 0}]
} -result {{{66 / 66 / 66 (1, FAIL) (OPEN)} - {not measured (OPEN)}} {9 / 9 / 9 (1, FAIL)} 1}

test ds-mc {Monte Carlo runs in their own column, extracted beside schematic} -setup fresh -body {
    res absdiff_transfer schematic mc40.mos_tt.cap_typ.27 {asym_mV 3.1}
    res absdiff_transfer extracted mos_tt.cap_typ.27 {asym_mV 0.7 nl_pct 0.6}
    lmap c [row asymmetry asym_mV] { string trim $c }
} -result {{not measured} {3.1 (mc40, PASS)} {0.7 / 0.7 / 0.7 (1, PASS)}}

file delete -force $tmp
cleanupTests

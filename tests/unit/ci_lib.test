# Unit tests for scripts/ci_lib.tcl: the independent current check and the fault detector.
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts results.tcl]
source [file join $root scripts ci_lib.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ci_lib_test.[pid]]
proc two {ia iw} {
    file delete -force $::tmp; file mkdir $::tmp
    results::write [results::path $::tmp a schematic mos_tt.cap_typ.27] a schematic mos_tt.cap_typ.27 [list i_x_uA $ia]
    results::write [results::path $::tmp w schematic mos_tt.cap_typ.27] w schematic mos_tt.cap_typ.27 [list i_y_uA $iw]
}
proc ind {tol} {
    indep t [results::path $::tmp a schematic mos_tt.cap_typ.27] i_x_uA [results::path $::tmp w schematic mos_tt.cap_typ.27] i_y_uA $tol
}
test indep-inside {7 % apart passes a 15 % check} -body { two 63.8 59.1; ind 0.15 } -output {*PASS*} -match glob -result 1
test indep-factor2 {a factor of 2 either way fails} -body { two 63.8 31.9; set a [ind 0.15]; two 31.9 63.8; list $a [ind 0.15] } -output {*FAIL*} -match glob -result {0 0}
test indep-edge {just past the tolerance fails, just inside passes} -body {
    two 100 115.01; set a [ind 0.15]; two 100 114.99; list $a [ind 0.15]
} -output {*} -match glob -result {0 1}
test indep-missing {a missing figure is a FAIL, not a pass} -body {
    two 63.8 59.1; file delete [results::path $::tmp w schematic mos_tt.cap_typ.27]; ind 0.15
} -output {*FAIL (no figures*} -match glob -result 0
test caught-figure {a fault counts only on its own figure with a measured value} -body {
    set out "r | f_a | tt | \"b\" | <= 1 | 2.5 | FAIL\nr | f_b | mc | \"b\" | >= 9 | not run (scope mc) | FAIL"
    list [caught $out f_a] [caught $out f_b] [caught [string map {"2.5 | FAIL" "0.5 | PASS"} $out] f_a]
} -result {1 0 0}
file delete -force $tmp
cleanupTests

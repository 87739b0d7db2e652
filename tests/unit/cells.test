# Cell descriptions, SPICE writer and the schematic check must catch faults.
package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source $root/scripts/cells_db.tcl
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cells_test_[pid]]
file mkdir $tmp

test spice-all {every cell becomes a subcircuit with kit devices only} -body {
    cells_db::load $root/xschem/cells.tcl $root/sizing/sizes.tcl
    set sp [cells_db::spice]
    set models [lsort -unique [regexp -all -inline {sg13_hv_nmos|sg13_hv_pmos|cap_cmim} $sp]]
    list [llength [regexp -all -inline {\.subckt } $sp]] [dict size $::cells] $models
} -match glob -result {* * {cap_cmim sg13_hv_nmos sg13_hv_pmos}}
test spice-count {subcircuit count equals cell count} -body {
    cells_db::load $root/xschem/cells.tcl $root/sizing/sizes.tcl
    expr {[llength [regexp -all -inline {\.subckt } [cells_db::spice]]] == [dict size $::cells]}
} -result 1
test size-source {a device size follows sizes.tcl (override = planted mis-size)} -body {
    cells_db::load $root/xschem/cells.tcl $root/sizing/sizes.tcl {sw_w_um 1.2}
    regexp {Xxsw wl we vs vss sg13_hv_nmos w=1.2u} [cells_db::spice]
} -result 1
test unconnected {a subcell pin left open is an error} -body {
    set f [open $tmp/c.tcl w]
    puts $f {cell a {x in y out} { xn nmos {d y g x s y b y} {w 1 l 1} }}
    puts $f {cell b {p in} { xa a {x p} {} }}
    close $f
    cells_db::load $tmp/c.tcl $root/sizing/sizes.tcl
    list [catch {cells_db::spice} m] $m
} -result {1 {cell b, xa: pin y of a not connected}}
test sch-clean {the generated schematics netlist to cells.tcl} -body {
    catch {exec tclsh $root/scripts/check_cells.tcl -out $tmp/cc0} out
    regexp {cells: \d+ passed, 0 failed} $out
} -result 1
test sch-swapped {swapped labels in a schematic are caught} -body {
    file copy $root/xschem $tmp/x
    set f [open $tmp/x/tg.sch]; set t {}
    # swap the gate nets of the two devices (device pin labels only, not ports)
    foreach line [split [read $f] \n] {
        if {[string match *lab_pin.sym* $line]} {
            set line [string map [list "lab=enb\}" "lab=@@\}" "lab=en\}" "lab=enb\}"] $line]
            set line [string map [list "lab=@@\}" "lab=en\}"] $line]
        }
        lappend t $line
    }
    close $f
    set t [join $t \n]
    set f [open $tmp/x/tg.sch w]; puts -nonewline $f $t; close $f
    list [catch {exec tclsh $root/scripts/check_cells.tcl -dir $tmp/x -out $tmp/cc1} out] [regexp {cells: \d+ passed, [1-9]\d* failed} $out]
} -result {1 1}
file delete -force $tmp
cleanupTests

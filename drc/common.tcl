# Shared set-up of the layout-check wrappers (drc/run.tcl, drc/guardring.tcl, lvs/run.tcl):
# arguments ?-dir DIR? ?-expect MODE? CELL ..., the kit environment, the Magic rc file.
set root [file dirname [file dirname [file normalize [info script]]]]
set dir [file join $root build layout]
set expect clean
set cells {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -dir    { set dir [file normalize [lindex $argv [incr i]]] }
        -expect { set expect [lindex $argv [incr i]] }
        default { lappend cells [lindex $argv $i] }
    }
}
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts kit.tcl]
kit::require [expr {[info exists ::argv0] ? [file tail [file dirname $::argv0]] : "flow"}]
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech]
set rc [file join $kit magic ihp-sg13g2.magicrc]

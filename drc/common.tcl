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
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech]
set rc [file join $kit magic ihp-sg13g2.magicrc]

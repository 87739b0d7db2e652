# lef/run.tcl - LEF abstracts of the laid-out cells (issue 7): Magic `lef write -hide -pinonly`
# with the drc/lvs wrappers' kit set-up (drc/common.tcl), pin directions and power/ground use
# from xschem/cells.tcl, SIZE = the GDS bounding box (KLayout).  -> build/lef/<cell>.lef
#   tclsh lef/run.tcl ?-dir build/layout? CELL ...
# Prints one line per cell and "lef: N written, M failed" (not a check: lef/check.tcl is).
source [file join [file dirname [file normalize [info script]]] .. drc common.tcl]
set todo $cells
source [file join $root scripts cells_db.tcl]
cells_db::load [file join $root xschem cells.tcl] [file join $root sizing sizes.tcl]
set out [file join $root build lef]
file mkdir $out
set bbf [file join $out gds_bbox.txt]
file delete $bbf
set ok {}
foreach c $todo { if {[file exists [file join $dir $c.gds]]} { lappend ok $c } }
if {[llength $ok]} {
    catch {exec klayout -zz -rd dir=$dir -rd cells=$ok -rd out=$bbf -r [file join $root lef gds_bbox.py] </dev/null >[file join $out gds_bbox.log] 2>@1}
}
set bb [dict create]
if {[file exists $bbf]} {
    set f [open $bbf]
    foreach l [split [read $f] \n] { if {[llength $l] == 5} { dict set bb [lindex $l 0] [lrange $l 1 end] } }
    close $f
}
set n 0; set bad 0
foreach c $todo {
    set lef [file join $out $c.lef]
    file delete $lef
    if {![dict exists $::cells $c]} { puts "FAIL $c: not a cell of xschem/cells.tcl"; incr bad; continue }
    if {![dict exists $bb $c]} { puts "FAIL $c: no GDS bbox ([file join $dir $c.gds]; make layout)"; incr bad; continue }
    set spec [file join $out $c.spec.tcl]
    set f [open $spec w]
    puts $f [list set out $lef]
    puts $f [list set pins [dict get $::cells $c pins]]
    puts $f [list set bbox [dict get $bb $c]]
    close $f
    set log [file join $out $c.lef.log]
    catch {exec magic -dnull -noconsole -rcfile $rc [file join $root lef magic_lef.tcl] $dir $c $spec </dev/null >$log 2>@1}
    if {[file exists $lef]} { incr n; puts "lef: $lef" } else {
        incr bad
        set why [lindex [regexp -all -inline -line {^magic-lef: .*$} [exec cat $log]] 0]
        puts "FAIL $c: no LEF written ($why; log $log)"
    }
}
puts "lef: $n written, $bad failed"
exit [expr {$bad > 0}]

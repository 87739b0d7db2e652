# drc/guardring.tcl - the amplifier's guard ring is present and closed (issue 5).
# For each cell, Magic (drc/magic_guardring.tcl) floods a filler from every transistor's
# centre with the cell's p+ substrate taps as walls: the ring is closed when no flood
# reaches the window edge.
#   tclsh drc/guardring.tcl ?-dir build/layout? ?-expect clean|fail? CELL ...
# -expect fail: planted-fault mode, a cell passes when its ring is found open or missing.
# Prints one line per cell and "guardring: N passed, M failed".
source [file join [file dirname [file normalize [info script]]] .. drc common.tcl]

set pass 0; set fail 0
foreach c $cells {
    set res [file join $dir $c.guardring]
    file delete $res
    set log [file join $dir $c.guardring.log]
    if {![file exists [file join $dir $c.mag]]} { puts "FAIL $c: no $c.mag (make layout)"; incr fail; continue }
    catch {exec magic -dnull -noconsole -rcfile $rc [file join $root drc magic_guardring.tcl] $dir $c </dev/null >$log 2>@1}
    set result "not run"; set detail ""
    if {[file exists $res]} {
        set f [open $res]; set t [read $f]; close $f
        regexp -line {^result (\S+)} $t - result
        set seeds [regexp -all -line {^(closed|open|onring) } $t]
        set open [regexp -all -line {^(open|onring) } $t]
        regexp -line {^taps (\d+)} $t - ntap
        set detail "$open of $seeds seeds escape, $ntap tap shapes"
    }
    if {$result ni {closed open}} {
        incr fail; puts "FAIL $c: check did not run ($result; log $log)"
    } elseif {$expect eq "clean"} {
        if {$result eq "closed"} { incr pass; puts "ok   $c: guard ring closed ($detail)" } \
        else { incr fail; puts "FAIL $c: guard ring open or missing ($detail; $res)" }
    } else {
        if {$result eq "open"} { incr pass; puts "ok   $c: planted fault caught, ring open or missing ($detail)" } \
        else { incr fail; puts "FAIL $c: planted fault NOT caught, ring found closed ($detail)" }
    }
}
puts "guardring: $pass passed, $fail failed"
exit [expr {$fail > 0}]

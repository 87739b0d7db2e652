# drc/magic_drc.tcl - Magic drc(full) of one cell: magic ... drc/magic_drc.tcl DIR CELL
# prints "magic-drc: CELL N" and each rule with its count; writes DIR/CELL.magicdrc
lassign [lrange $argv end-1 end] dir c
cd $dir
load $c
select top cell
units microns
drc style drc(full)
drc euclidean on
drc check
drc catchup
set n [drc list count total]
if {$n eq ""} { set n 0 }
set f [open $c.magicdrc w]
puts $f "total $n"
foreach {why boxes} [drc listall why] {
    puts $f "[llength $boxes] $why"
    foreach b [lrange $boxes 0 2] { puts $f "    $b" }
}
close $f
puts "magic-drc: $c $n"
quit -noprompt

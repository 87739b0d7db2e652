# drc/magic_guardring.tcl - guard-ring check of one cell, inside Magic:
#   magic ... drc/magic_guardring.tcl DIR CELL  -> DIR/CELL.guardring
# The cell is flattened; its p+ substrate tap shapes are painted as holes in a filler (metal1)
# over the cell's window (bbox + 3 um) in a scratch cell. From each seed (every transistor's
# centre and the centre of all of them) `select region` floods the filler: a region that
# reaches the window edge means the tap ring is open or absent. Writes one line per seed
# ("closed|open|onring x y region") and "result closed|open".
lassign [lrange $argv end-1 end] dir c
set taps {hvpsubdiff hvpsubdiffcont psubdiff psubdiffcont}
set work [file join $dir gr_$c]
file delete -force $work; file mkdir $work
cd $work
drc off
snap internal
load [file join $dir $c]
units microns
select top cell
lassign [box values] bx0 by0 bx1 by1

# seeds: transistor instances of the top cell (use/transform/box of the .mag, internal units)
set f [open [file join $dir $c.mag]]; set text [read $f]; close $f
set scale 0.01
regexp -line {^magscale (\d+) (\d+)} $text - a b
set scale [expr {0.01 * $a / $b}]
set seeds {}
foreach {- def t bx} [regexp -all -inline -line {^use (\S+).*\n(?:timestamp.*\n)?transform ([-\d ]+)\nbox ([-\d ]+)$} $text] {
    if {![string match sg13_hv_?mos* $def]} continue
    lassign $t ta tb tc td te tf
    lassign $bx x0 y0 x1 y1
    set cx [expr {($x0+$x1)/2.0}]; set cy [expr {($y0+$y1)/2.0}]
    lappend seeds [list [expr {($ta*$cx + $tb*$cy + $tc)*$scale}] [expr {($td*$cx + $te*$cy + $tf)*$scale}]]
}
if {[llength $seeds]} {
    set sx 0; set sy 0
    foreach s $seeds { set sx [expr {$sx+[lindex $s 0]}]; set sy [expr {$sy+[lindex $s 1]}] }
    set seeds [linsert $seeds 0 [list [expr {$sx/[llength $seeds]}] [expr {$sy/[llength $seeds]}]]]
}

# flat copy of the cell, saved here to read its tap shapes
flatten gr_flat
load gr_flat
save gr_flat
set f [open gr_flat.mag]; set text [read $f]; close $f
set rects {}
set layer ""
foreach l [split $text \n] {
    if {[regexp {^<< (\S+) >>} $l - layer]} continue
    if {$layer in $taps && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l - x0 y0 x1 y1]} {
        lappend rects [lmap v [list $x0 $y0 $x1 $y1] {expr {$v*$scale}}]
    }
}

# filler with the taps as holes
load gr_fill
units microns
set m 3.0
set wx0 [expr {$bx0-$m}]; set wy0 [expr {$by0-$m}]; set wx1 [expr {$bx1+$m}]; set wy1 [expr {$by1+$m}]
proc um {v} { return [format %.3fum $v] }
box [um $wx0] [um $wy0] [um $wx1] [um $wy1]
paint metal1
foreach r $rects {
    lassign $r x0 y0 x1 y1
    box [um $x0] [um $y0] [um $x1] [um $y1]
    erase metal1
}
set out [open [file join $dir $c.guardring] w]
puts $out "taps [llength $rects] window $wx0 $wy0 $wx1 $wy1"
set result [expr {[llength $seeds] ? "closed" : "noseed"}]
foreach s $seeds {
    lassign $s x y
    box [um $x] [um $y] [um $x] [um $y]
    select clear
    select region metal1
    set sb [select bbox]
    if {![llength $sb]} {
        set st onring
        set result open
    } else {
        lassign $sb r0 r1 r2 r3
        set e 0.01
        if {$r0 <= $wx0+$e || $r1 <= $wy0+$e || $r2 >= $wx1-$e || $r3 >= $wy1-$e} {
            set st open; set result open
        } else { set st closed }
    }
    puts $out [format "%s %.3f %.3f %s" $st $x $y $sb]
}
puts $out "result $result"
close $out
puts "magic-guardring: $c $result"
quit -noprompt

# lef/check.tcl - LEF against layout (issue 7): for each cell, independently of the Magic
# database the LEF was written from, the GDS in build/layout (read with KLayout) and the pin list
# of xschem/cells.tcl must agree with build/lef/<cell>.lef:
#   - every pin of the cell in cells.tcl is a PIN of the LEF and no other PIN is there;
#   - DIRECTION from cells.tcl (in/out/io -> INPUT/OUTPUT/INOUT), USE POWER for vdd, GROUND for
#     vss, SIGNAL otherwise;
#   - the pin's layers in the LEF are exactly the layers of its labels in the GDS top cell
#     (text on datatype 25, named with the kit's klayout/tech/sg13g2.map), and each label lies in
#     a LEF rectangle of the pin on its layer and in a GDS pin shape (datatype 2) of that layer;
#     each LEF rectangle of the pin is such a labelled GDS pin shape (edges within 0.0025 um);
#   - SIZE equals the GDS bounding box (0.005 um) and -ORIGIN its lower-left corner.
#   tclsh lef/check.tcl ?-dir build/layout? ?-lefdir build/lef? ?-expect clean|fail? CELL[=LEFFILE] ...
# CELL=LEFFILE checks a LEF copy (a planted fault) against CELL's layout; -expect fail counts a
# check as passed when it finds a mismatch. Prints one line per cell, "lef: N passed, M failed".
set here [file dirname [file normalize [info script]]]
set lefdir [file join [file dirname $here] build lef]
set a {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    if {[lindex $argv $i] eq "-lefdir"} { set lefdir [file normalize [lindex $argv [incr i]]] } else { lappend a [lindex $argv $i] }
}
set argv $a
source [file join $here .. drc common.tcl]
set specs $cells
source [file join $root scripts cells_db.tcl]
cells_db::load [file join $root xschem cells.tcl] [file join $root sizing sizes.tcl]

# kit layer map: GDS layer number -> LEF layer name (text: "NAME Metal1/PIN 8 25"; pin: "Metal1 PIN,LEFPIN 8 2")
set lname [dict create]
set f [open [file join $kit klayout tech sg13g2.map]]
foreach l [split [read $f] \n] {
    if {[regexp {^NAME\s+(\S+)/PIN\s+(\d+)\s+(\d+)} $l - n ln dt]} { dict set lname $ln/$dt $n }
    if {[regexp {^(\S+)\s+PIN,LEFPIN\s+(\d+)\s+(\d+)} $l - n ln dt]} { dict set lname $ln/$dt $n }
}
close $f

# LEF reader: dict with size {w h} origin {x y} pins {name {dir D use U rects {{layer x0 y0 x1 y1} ...}}}
proc read_lef {file} {
    set f [open $file]; set t [read $f]; close $f
    set m [dict create pins [dict create]]
    set pin ""; set layer ""; set inobs 0
    foreach l [split $t \n] {
        set l [string trim $l]
        if {[regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)} $l - w h]} { dict set m size [list $w $h] }
        if {[regexp {^ORIGIN\s+(\S+)\s+(\S+)} $l - x y]} { dict set m origin [list $x $y] }
        if {[regexp {^PIN\s+(\S+)} $l - pin]} { dict set m pins $pin [dict create dir "" use "" rects {}]; continue }
        if {$l eq "OBS"} { set inobs 1; set pin "" }
        if {$pin eq ""} continue
        if {$l eq "END $pin"} { set pin ""; continue }
        if {[regexp {^DIRECTION\s+(\S+)} $l - d]} { dict set m pins $pin dir $d }
        if {[regexp {^USE\s+(\S+)} $l - u]} { dict set m pins $pin use $u }
        if {[regexp {^LAYER\s+(\S+)} $l - layer]} continue
        if {[regexp {^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $l - x0 y0 x1 y1]} {
            set r [dict get $m pins $pin rects]; lappend r [list $layer $x0 $y0 $x1 $y1]
            dict set m pins $pin rects $r
        }
    }
    return $m
}
proc inside {x y x0 y0 x1 y1} { expr {$x >= $x0-0.0005 && $x <= $x1+0.0005 && $y >= $y0-0.0005 && $y <= $y1+0.0005} }

# the GDS of every cell in one KLayout run
set lay {}
foreach s $specs { set c [lindex [split $s =] 0]; if {$c ni $lay && [file exists [file join $dir $c.gds]]} { lappend lay $c } }
file mkdir $lefdir
set dump [file join $lefdir gds_pins.txt]
file delete $dump
if {[llength $lay]} {
    catch {exec klayout -zz -rd dir=$dir -rd cells=$lay -rd out=$dump -r [file join $here gds_pins.py] </dev/null >[file join $lefdir gds_pins.log] 2>@1}
}
set gds [dict create]; set glab [dict create]; set gpin [dict create]
if {[file exists $dump]} {
    set f [open $dump]
    foreach l [split [read $f] \n] {
        switch -- [lindex $l 0] {
            bbox  { dict set gds [lindex $l 1] bbox [lrange $l 2 5] }
            label { dict lappend glab [lindex $l 1] [lrange $l 2 end] }
            pin   { dict lappend gpin [lindex $l 1] [lrange $l 2 end] }
        }
    }
    close $f
}

if {![llength $specs]} { puts "FAIL lef/check.tcl: no cell given"; puts "lef: 0 passed, 1 failed"; exit 1 }
set pass 0; set fail 0
foreach s $specs {
    lassign [split $s =] c leff
    if {$leff eq ""} { set leff [file join $lefdir $c.lef] }
    set err {}
    if {![dict exists $::cells $c]} { lappend err "not a cell of xschem/cells.tcl" }
    if {![file exists $leff]} { lappend err "no LEF $leff (make lef)" }
    if {![dict exists $gds $c bbox]} { lappend err "no GDS read for $c ([file join $dir $c.gds]; make layout)" }
    set npin 0
    # a missing input is a failure in both modes, never a caught fault
    set setup [llength $err]
    if {![llength $err]} {
        set lef [read_lef $leff]
        set pins [dict get $::cells $c pins]
        set lpins [dict get $lef pins]
        # labels of the GDS top cell by name -> {layer x y}
        set lab [dict create]
        foreach l [expr {[dict exists $glab $c] ? [dict get $glab $c] : {}}] {
            lassign $l name ln dt x y
            if {$dt == 25 && [dict exists $lname $ln/$dt]} { dict lappend lab $name [list [dict get $lname $ln/$dt] $x $y] }
        }
        set pshapes [expr {[dict exists $gpin $c] ? [dict get $gpin $c] : {}}]
        foreach {p d} $pins {
            incr npin
            if {![dict exists $lpins $p]} { lappend err "pin $p missing from the LEF"; continue }
            set want [dict get {in INPUT out OUTPUT io INOUT} $d]
            set ld [dict get $lpins $p dir]
            if {$ld ne $want} { lappend err "pin $p: DIRECTION $ld, cells.tcl says $d ($want)" }
            set wu [expr {$p eq "vdd" ? "POWER" : ($p eq "vss" ? "GROUND" : "SIGNAL")}]
            if {[dict get $lpins $p use] ne $wu} { lappend err "pin $p: USE [dict get $lpins $p use], expected $wu" }
            if {![dict exists $lab $p]} { lappend err "pin $p: no label in the GDS top cell"; continue }
            set glayers [lsort -unique [lmap l [dict get $lab $p] {lindex $l 0}]]
            set rects [dict get $lpins $p rects]
            set llayers [lsort -unique [lmap r $rects {lindex $r 0}]]
            if {$glayers ne $llayers} { lappend err "pin $p: LEF layer(s) {$llayers}, GDS label layer(s) {$glayers}"; continue }
            foreach l [dict get $lab $p] {
                lassign $l ly x y
                set hit 0
                foreach r $rects { if {[lindex $r 0] eq $ly && [inside $x $y {*}[lrange $r 1 4]]} { set hit 1 } }
                if {!$hit} { lappend err "pin $p: label at $x $y on $ly is in no LEF rectangle of the pin" }
                set hit 0
                foreach ps $pshapes {
                    lassign $ps ln dt x0 y0 x1 y1
                    if {[dict exists $lname $ln/$dt] && [dict get $lname $ln/$dt] eq $ly && [inside $x $y $x0 $y0 $x1 $y1]} { set hit 1 }
                }
                if {!$hit} { lappend err "pin $p: label at $x $y on $ly has no GDS pin shape under it" }
            }
            # each LEF rectangle is a GDS pin shape of the pin (edges within half a grid step): a
            # rectangle moved by one step still holds the label, so the label test alone misses it
            foreach r $rects {
                lassign $r ly rx0 ry0 rx1 ry1
                set hit 0
                foreach ps $pshapes {
                    lassign $ps ln dt x0 y0 x1 y1
                    if {![dict exists $lname $ln/$dt] || [dict get $lname $ln/$dt] ne $ly} continue
                    if {abs($rx0-$x0) > 0.0025 || abs($ry0-$y0) > 0.0025 || abs($rx1-$x1) > 0.0025 || abs($ry1-$y1) > 0.0025} continue
                    foreach l [dict get $lab $p] { if {[lindex $l 0] eq $ly && [inside [lindex $l 1] [lindex $l 2] $x0 $y0 $x1 $y1]} { set hit 1 } }
                }
                if {!$hit} { lappend err "pin $p: LEF RECT $rx0 $ry0 $rx1 $ry1 on $ly is no GDS pin shape of $p" }
            }
        }
        foreach p [dict keys $lpins] { if {![dict exists $pins $p]} { lappend err "LEF pin $p is not a pin of $c in cells.tcl" } }
        lassign [dict get $gds $c bbox] x0 y0 x1 y1
        set gw [expr {$x1-$x0}]; set gh [expr {$y1-$y0}]
        if {![dict exists $lef size]} { lappend err "no SIZE in the LEF" } else {
            lassign [dict get $lef size] w h
            if {abs($w-$gw) > 0.0025 || abs($h-$gh) > 0.0025} {
                lappend err [format "SIZE %s x %s, GDS bbox %.3f x %.3f" $w $h $gw $gh]
            }
        }
        if {![dict exists $lef origin]} { lappend err "no ORIGIN in the LEF" } else {
            lassign [dict get $lef origin] ox oy
            if {abs($ox+$x0) > 0.0025 || abs($oy+$y0) > 0.0025} {
                lappend err [format "ORIGIN %s %s, GDS lower-left %.3f %.3f" $ox $oy $x0 $y0]
            }
        }
    }
    set tag [expr {$leff eq [file join $lefdir $c.lef] ? $c : "$c ([file tail $leff])"}]
    if {$expect eq "clean"} {
        if {![llength $err]} { incr pass; puts "ok   $tag: $npin pins present, directions, layers, positions and size agree with the GDS" } \
        else { incr fail; puts "FAIL $tag: [join $err {; }]" }
    } else {
        if {$setup} { incr fail; puts "FAIL $tag: [join $err {; }]" } \
        elseif {[llength $err]} { incr pass; puts "ok   $tag: planted fault caught: [join $err {; }]" } \
        else { incr fail; puts "FAIL $tag: planted fault NOT caught (LEF agrees with the layout)" }
    }
}
puts "lef: $pass passed, $fail failed"
exit [expr {$fail > 0}]

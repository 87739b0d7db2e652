# layout/wta8.tcl - the array's WTA `wta8` (xschem/cells.tcl): the tail (wta_tail) and eight wta
# tiles in one row. Build wta and wta_tail first (layout/wta.tcl, layout/wta_tail.tcl).
# Tiles k0..k7 at x = k W (W = the wta tile width), all the same orientation (translated, not
# mirrored): every MP1 and every MN1 is drawn alike, and MN1 sits in the middle of its tile's
# NMOS row, so its neighbours are the same devices in every tile. The tiles abut ring side on
# ring side: the p+ rings merge, and the MP1 wells (n-well on vs, along the top) merge into one
# n-well on vs over the row, separate from the VDD wells. The tail sits left of k0.
# Shared nets, drawn here over the tiles' own bus pieces (metal3, the tiles' bus y):
#   vs (MP1 sources, also tied through the merged MP1 well ring), vc (the common node), vr
#   (the reset node) from the tail / k0 to k7; vss vbn rst(wrst) vbp vdd from the left edge.
# Pins: vdd vss vbn vbp wrst on metal3 at the left edge; d0..d7 (MP1 gates, the tiles' in) and
# win0..win7 on the tiles' metal5 pads (routable from above).
# Run: magic -dnull -noconsole -rcfile <kit magicrc> layout/wta8.tcl [-out build/layout] [-fault vc_open]
#   -fault vc_open: the common node vc cut between words 3 and 4 (the top-level vc bus drawn with
#                   a gap; each tile's own vc piece stays) -> LVS must fail
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cell [lay::init wta8]
source [file join $lay::root scripts cells_db.tcl]
cells_db::load [file join $lay::root xschem cells.tcl] [file join $lay::root sizing sizes.tcl]
set fl [file join $lay::out wta.floor]
foreach c {wta wta_tail} {
    if {![file exists [file join $lay::out $c.mag]]} { error "wta8.tcl: build $c first (layout/$c.tcl)" }
}
source $fl
set W $wta_W
# the cell's structure: a tail and eight words, shared vs vc vr
set insts [dict get $cells wta8 insts]
set words {}
foreach i $insts {
    lassign $i iname type conn
    if {$type eq "wta"} { lappend words [list $iname [dict get $conn in] [dict get $conn win]] }
    if {$type eq "wta_tail"} { set tailname $iname }
    if {$type eq "wta"} { foreach p {vs vc vr} { if {[dict get $conn $p] ne $p} { error "wta8.tcl: $iname $p on [dict get $conn $p]" } } }
}
if {[llength $words] != 8} { error "wta8.tcl: [llength $words] wta instances, expected 8" }

addpath $lay::out
proc place {c name x} {
    box [lay::fmt $x]um 0um [lay::fmt $x]um 0um
    getcell $c child 0 0
    identify $name
}
place wta_tail $tailname 0.0
set k 0
foreach w $words {
    place wta [lindex $w 0] [expr {$k * $W}]
    incr k
}
set xr [expr {8 * $W}]
# left edge: the tail's left end - 1.0 (box values in microns: lay::init sets units microns)
select top cell
set xl [lay::g [expr {[lindex [box values] 0] - 1.0}]]

# shared buses over the row
array set cname {rst wrst}
foreach n {vs vc vr} {
    lassign $wta_ext($n) a b
    set x0 [expr {$n eq "vs" ? -0.6 : $a}]
    set x1 [expr {7*$W + $b}]
    if {$n eq "vc" && $lay::fault eq "vc_open"} {
        # gap between word 3's vc piece and word 4's
        set g0 [expr {3*$W + $b + 0.6}]; set g1 [expr {4*$W + $a - 0.6}]
        lay::hwire metal3 $wta_ybus(vc) $x0 [expr {$g0 - 0.22}] 0.44
        lay::hwire metal3 $wta_ybus(vc) [expr {$g1 + 0.22}] $x1 0.44
        puts [format "wta8: fault vc_open: vc cut from x %.2f to %.2f (between k3 and k4)" $g0 $g1]
    } else {
        lay::hwire metal3 $wta_ybus($n) $x0 $x1 0.44
    }
}
foreach n {vss vbn rst vbp vdd} {
    lay::hwire metal3 $wta_ybus($n) [expr {$xl + 0.22}] [expr {$xr - 0.22}] 0.44
}
set pins [dict get [dict get $cells wta8 pins]]
proc cls {n} {
    set dir [dict get $::pins $n]
    expr {$dir eq "in" ? "input" : ($dir eq "out" ? "output" : "inout")}
}
foreach n {vss vbn rst vbp vdd} {
    set pn [expr {[info exists cname($n)] ? $cname($n) : $n}]
    lay::pin $pn metal3 $xl [expr {$wta_ybus($n)-0.2}] [expr {$xl+0.6}] [expr {$wta_ybus($n)+0.2}] [cls $pn]
}
set k 0
foreach w $words {
    lassign $w iname din wout
    set x0 [expr {$k * $W}]
    foreach {net x y} [list $din [expr {$x0 + $wta_xin}] $wta_ybus(in) $wout [expr {$x0 + $wta_xwin}] $wta_ybus(win)] {
        lay::pin $net metal5 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}] [cls $net]
    }
    incr k
}
switch -- $lay::fault {
    "" - vc_open {}
    default { error "wta8.tcl: unknown fault $lay::fault (vc_open)" }
}
lay::finish 0
quit -noprompt

# layout/wta.tcl - one word's winner-take-all cell `wta` (xschem/cells.tcl), the tile of wta8.
# The devices, their sizes and connections come from the cell description (scripts/cells_db.tcl,
# flattened to transistors by lay::flatcell: the NOR xo is drawn flat; netgen flattens nor2_wta on
# the schematic side). Nothing is sized here.
# Floor plan (bottom to top), channel routing as in slice.tcl:
#   NMOS row (gates below; MN1 between the reset switch and MN2, so that its neighbours are devices of
#     its own word in every tile) in a p+ substrate tap ring (vss) whose left/right sides lie on
#     the tile edges (x = 0 and x = W): tiles abut ring side on ring side
#   channel: one metal3 bus per net. vss vbn rst vbp vdd run the full tile width (abutting
#     tiles continue them); vs vc vr (shared by the words) and the word's own nets span their
#     drops only: wta8 draws vs/vc/vr across the row on top (the planted fault cuts vc there)
#   VDD n-well (n+ ring, vdd) with the restore PMOS and the NOR's PMOS, left part of the tile
#   (MP1 and MN1 as two fingers of W/2 each: lower rows; netgen sums parallel fingers)
#   on top: the MP1 n-well, tied to vs by its n+ ring whose left/right sides lie on the tile
#     edges, so the eight tiles' MP1 wells merge into one well on vs, 2 um (NW.b1 1.8) above
#     the VDD wells. MP1 sits right of the VDD well; its drops run straight down on metal4.
# Drops: NMOS S/D metal2 up to their bus (via2), NMOS gates metal1 jog left of the device, via1,
# metal2 up; PMOS S/D via2+via3 at the column foot, metal4 down to the bus; PMOS gates metal1 to
# the jog, stack to metal4, metal4 down.
# Pins: the full-width and shared buses at their left end (metal3); in and win on metal5 pads
# (stack from their buses) a user routes to from above. The floor plan (bus y, tile width, well
# y) goes to OUT/wta.floor for wta_tail.tcl and wta8.tcl.
# Run: magic -dnull -noconsole -rcfile <kit magicrc> layout/wta.tcl [-out build/layout]
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cell [lay::init wta]
source [file join $lay::root scripts cells_db.tcl]
cells_db::load [file join $lay::root xschem cells.tcl] [file join $lay::root sizing sizes.tcl]
set flat [lay::flatcell wta]
set ports [dict keys [dict get $cells wta pins]]

# ---------------- rows ----------------
# the NMOS row (left to right): the NOR's pull-downs, restore NMOS, reset switch, MN1, MN2, MN3
set norder {xo/xn1 xo/xn2 xtn xr xn1 xn2 xn3}
set porder {xo/xp1 xo/xp2 xtp}
set mp1 xp1
set pair {xp1 xn1}
array set dev {}
foreach d $flat { set dev([lindex $d 0]) $d }
set want [lsort [concat $norder $porder [list $mp1]]]
if {[lsort [array names dev]] ne $want} { error "wta.tcl: devices [lsort [array names dev]], expected $want (xschem/cells.tcl changed?)" }
foreach n $norder { if {[lindex $dev($n) 1] ne "nmos" || [lindex $dev($n) 5] ne "vss"} { error "wta.tcl: $n is not an nmos on vss" } }
foreach n $porder { if {[lindex $dev($n) 1] ne "pmos" || [lindex $dev($n) 5] ne "vdd"} { error "wta.tcl: $n is not a pmos on vdd" } }
if {[lindex $dev($mp1) 5] ne "vs"} { error "wta.tcl: MP1 body is not vs" }

# kind: n (NMOS row, gate below, metal2 drops), p (VDD row, gate above, metal4 drops),
# m (MP1: gate below, metal4 drops)
proc kind {name} { expr {$name eq $::mp1 ? "m" : [lindex $::dev($name) 1] eq "nmos" ? "n" : "p"} }
proc params {name} {
    lassign $::dev($name) - type - - - - w l ng
    # the matched pair MP1/MN1 (one finger in the schematic) drawn as two fingers of W/2: the
    # rows' height halves; netgen sums the parallel fingers (W compared as the total)
    if {$name in $::pair && $ng == 1} { set ng 2 }
    set top [expr {[kind $name] eq "p"}]
    list w [lay::fmt [expr {$w/double($ng)}]] l $l nf $ng topc $top botc [expr {!$top}] viagate 0
}
array set geo {}
set k 0
foreach name [array names dev] {
    set t [lay::dev trial[incr k] sg13_hv_[lindex $dev($name) 1] 0 0 [params $name]]
    set geo($name) $t
    if {[dict get $t gates] eq ""} { error "wta.tcl: $name has no gate contact (W/nf below the generator's clean width)" }
    select cell trial$k; delete; select clear
}
set cc 1.6     ;# S/D column to the nearest column of the neighbour
set jog 0.8    ;# gate jog left of a device's leftmost column
# x of each device origin, leftmost column at x0; returns {placements xlastcolumn}
proc place_row {row x0} {
    set out {}; set x $x0
    foreach n $row {
        set cols [dict get $::geo($n) cols]
        set ox [lay::g [expr {$x - [lindex $cols 0 0]}]]
        lappend out [list $n $ox]
        set x [expr {$ox + [lindex $cols end 0] + $::cc}]
    }
    list $out [expr {$x - $::cc}]
}
set xdev0 3.0
lassign [place_row $norder $xdev0] nplace nend
set xp0 [expr {$xdev0 + 0.6}]
lassign [place_row $porder $xp0] pplace pend

# ---------------- channel ----------------
set full {vss vbn rst vbp vdd}        ;# full tile width
set shared {vs vc vr}                 ;# across the row in wta8
set chan {vss vbn vr rst vc vk wb xo/m win in vbp vs vdd}
set nets {}
foreach d $flat { foreach n [lrange $d 2 4] { if {$n ni $nets} { lappend nets $n } } }
foreach n $nets { if {$n ni $chan} { error "wta.tcl: net $n has no bus" } }
foreach p $ports { if {$p ni $chan} { error "wta.tcl: port $p has no bus" } }
set pitch 0.8
set ring_n_top 1.3
set ych0 [expr {$ring_n_top + 1.4}]
set k 0
foreach n $chan { set ybus($n) [expr {$ych0 + $k*$pitch}]; incr k }
set ych1 $ybus([lindex $chan end])
# NMOS row: tops at y = 0
set nbot 1e9
foreach p $nplace {
    lassign $p n ox
    set b [dict get $geo($n) bbox]
    set y($n) [lay::g [expr {0.0 - [lindex $b 3]}]]
    set nbot [expr {min($nbot, $y($n) + [lindex $b 1])}]
}
# VDD row: bottoms at the well ring's bottom side + 1.3
set nwv_y0 [expr {$ych1 + 1.6}]
set ptop -1e9
foreach p $pplace {
    lassign $p n ox
    set b [dict get $geo($n) bbox]
    set y($n) [lay::g [expr {$nwv_y0 + 1.3 - [lindex $b 1]}]]
    set ptop [expr {max($ptop, $y($n) + [lindex $b 3])}]
}
# gate jogs of the VDD row reach 0.3 + 0.22 above the gate pads (inside the bbox + 0.4)
set nwv_y1 [expr {$ptop + 1.5}]
set nwv_x0 [expr {$xp0 - $jog - 1.6}]
set nwv_x1 [expr {$pend + 1.8}]
# MP1 well: ring bottom side 0.77 + 2.0 + 0.77 above the VDD ring's top side
set nws_y0 [lay::g [expr {$nwv_y1 + 3.6}]]
set b [dict get $geo($mp1) bbox]
set y($mp1) [lay::g [expr {$nws_y0 + 1.8 - [lindex $b 1]}]]
set nws_y1 [expr {$y($mp1) + [lindex $b 3] + 1.1}]
# MP1 right of the VDD well, pins in/win between
set xwin [expr {$nwv_x1 + 1.2}]
set xin  [expr {$xwin + 1.6}]
set cols [dict get $geo($mp1) cols]
set mp1_x [lay::g [expr {$xin + 1.6 + $jog - [lindex $cols 0 0]}]]
set mp1_xr [expr {$mp1_x + [lindex $cols end 0]}]
# tile width: ring centre lines at 0 and W
set W [lay::g [expr {max($nend, $mp1_xr) + 3.0}]]
set rx_vs [expr {$W - 1.4}]            ;# metal1 from the MP1 ring down to the vs bus

# ---------------- draw ----------------
proc drop2 {net x yfrom} { lay::drop $net $x $yfrom }
proc drop4 {net x yfrom} {
    global ybus
    lay::stack 2 4 $x $yfrom
    lay::vwire metal4 $x $yfrom $ybus($net) 0.2
    lay::via 3 $x $ybus($net)
    lay::touch $net $x
}
set gatebot 1e9
set k 0
foreach p [concat $nplace $pplace [list [list $mp1 $mp1_x]]] {
    lassign $p name ox
    lassign $dev($name) - type nd ng ns
    set kd [kind $name]
    set info [lay::dev d[incr k] sg13_hv_$type $ox $y($name) [params $name]]
    set cols [dict get $info cols]
    foreach c $cols {
        lassign $c cx cy0 cy1 t
        set net [expr {$t eq "D" ? $nd : $ns}]
        if {$kd eq "n"} { drop2 $net $cx $cy1 } else {
            lay::rect metal2 [expr {$cx-0.1}] [expr {$cy0-0.35}] [expr {$cx+0.1}] $cy1
            drop4 $net $cx [expr {$cy0-0.35}]
        }
        # narrow devices (the minimum-width restore PMOS): the kit's S/D contact metal1 is below
        # the M1.d area; extend it away from the gate (the column's metal2 end on that side
        # +- 0.25: never nearer the gate pad than the kit's own metal1)
        if {[dict get [params $name] w] < 0.5} {
            if {$kd eq "p"} { lay::rect metal1 [expr {$cx-0.15}] [expr {$cy0-0.25}] [expr {$cx+0.15}] [expr {$cy0+0.25}] } \
            else { lay::rect metal1 [expr {$cx-0.15}] [expr {$cy1-0.25}] [expr {$cx+0.15}] [expr {$cy1+0.25}] }
        }
    }
    set gs [dict get $info gates]
    set gy0 [lindex $gs 0 1]; set gy1 [lindex $gs 0 3]
    set xj [expr {[lindex $cols 0 0] - $jog}]
    set below [expr {$kd ne "p"}]
    set yj [expr {$below ? $gy0 - 0.3 : $gy1 + 0.3}]
    set gx1 -1e9
    foreach gr $gs {
        lassign $gr a0 b0 a1 b1
        set gx1 [expr {max($gx1, $a1)}]
        lay::rect metal1 [expr {$a0-0.1}] [expr {$below ? $yj : $b0}] [expr {$a1+0.1}] [expr {$below ? $b1 : $yj}]
    }
    lay::rect metal1 $xj [expr {$yj-0.11}] $gx1 [expr {$yj+0.11}]
    if {$kd eq "n"} {
        lay::via 1 $xj $yj
        drop2 $ng $xj $yj
        set gatebot [expr {min($gatebot, $yj - 0.22)}]
    } else {
        lay::stack 1 4 $xj $yj
        lay::vwire metal4 $xj $yj $ybus($ng) 0.2
        lay::via 3 $xj $ybus($ng)
        lay::touch $ng $xj
    }
}

# ---------------- wells and tap rings ----------------
set ry0 [lay::g [expr {min($nbot, $gatebot) - 1.2}]]
lay::subring 0 $ry0 $W $ring_n_top
lay::nwring $nwv_x0 $nwv_y0 $nwv_x1 $nwv_y1
lay::nwring 0 $nws_y0 $W $nws_y1
# ring to bus: vss up from the p+ ring, vdd down from the VDD ring, vs down from the MP1 ring
set xvs 1.4
lay::rect metal1 [expr {$xvs-0.22}] $ring_n_top [expr {$xvs+0.22}] $ybus(vss)
lay::stack 1 3 $xvs $ybus(vss); lay::touch vss $xvs
set xvd [expr {$nwv_x0 + 1.0}]
lay::rect metal1 [expr {$xvd-0.22}] $ybus(vdd) [expr {$xvd+0.22}] $nwv_y0
lay::stack 1 3 $xvd $ybus(vdd); lay::touch vdd $xvd
lay::rect metal1 [expr {$rx_vs-0.22}] $ybus(vs) [expr {$rx_vs+0.22}] $nws_y0
lay::stack 1 3 $rx_vs $ybus(vs); lay::touch vs $rx_vs

# ---------------- pins in / win: metal5 pads over a stack on their bus ----------------
foreach {n x} [list win $xwin in $xin] {
    lay::stack 3 5 $x $ybus($n); lay::touch $n $x
}

# ---------------- buses and pins ----------------
foreach n [array names busx] {
    set xs [lsort -real $busx($n)]
    set a [lindex $xs 0]; set b [lindex $xs end]
    if {$n in $full} { set a 0.0; set b $W }
    if {$n in $ports && $n ni {in win}} { set a [expr {min($a, [lindex $xs 0])}] }
    set ext($n) [list $a $b]
    lay::hwire metal3 $ybus($n) $a $b 0.44
}
foreach n $ports {
    set dir [dict get [dict get $cells wta pins] $n]
    set cls [expr {$dir eq "in" ? "input" : ($dir eq "out" ? "output" : "inout")}]
    if {$n in {in win}} {
        set x [expr {$n eq "in" ? $xin : $xwin}]
        lay::pin $n metal5 [expr {$x-0.3}] [expr {$ybus($n)-0.3}] [expr {$x+0.3}] [expr {$ybus($n)+0.3}] $cls
    } else {
        set xp [lindex $ext($n) 0]
        lay::pin $n metal3 $xp [expr {$ybus($n)-0.2}] [expr {$xp+0.6}] [expr {$ybus($n)+0.2}] $cls
    }
}
# floor plan for wta_tail.tcl / wta8.tcl
set f [open [file join $lay::out wta.floor] w]
puts $f "set wta_W $W"
foreach n $chan { puts $f "set wta_ybus($n) $ybus($n)"; puts $f "set wta_ext($n) {$ext($n)}" }
foreach v {ry0 ring_n_top nwv_y0 nwv_y1 nws_y0 nws_y1 nwv_x0 nwv_x1 xin xwin} { puts $f "set wta_$v [set $v]" }
close $f
puts [format "wta: tile W %.2f um, %d nmos, %d pmos" $W [llength $norder] [expr {[llength $porder]+1}]]
lay::finish
quit -noprompt

# layout/slice.tcl - the differencing slice `slice` (xschem/cells.tcl), generated from the cell
# description itself: xschem/cells.tcl is read with sizing/sizes.tcl (scripts/cells_db.tcl) and
# flattened down to transistors (the subcells tg, cmp, nand2, nor2, inv are drawn flat; netgen
# flattens them on the schematic side); c12 (layout/c12.tcl, built first) is placed as a subcell.
# So the devices, their sizes and their connections come from the one description: LVS checks
# the drawing, not a second copy of the netlist.
# Floor plan (channel routing, bottom to top):
#   NMOS row (gate contacts below the devices) in a p+ substrate tap ring (vss)
#   channel: one metal3 bus per net
#   PMOS row (gate contacts above the devices) in an n-well with its n+ tap ring (vdd)
#   c12 to the right of the rows, centred on the vss bus.
# NMOS S/D columns run up on metal2 to their bus (via2); NMOS gates: metal1 from the gate pads to
# a jog left of the device, via1, metal2 up. PMOS S/D columns: via2+via3 at the column foot,
# metal4 down to the bus (via3); PMOS gates: metal1 to the jog, stack to metal4, metal4 down.
# Within a row every drop has its own x (>= 0.78 um apart), the two rows use different metals,
# so drops never meet; buses only meet drops through the via at their own bus.
# Pins: every slice port is its metal3 bus at the left edge.
# Run: magic -dnull -noconsole -rcfile <kit magicrc> layout/slice.tcl [-out build/layout]
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cell [lay::init slice]
source [file join $lay::root scripts cells_db.tcl]
cells_db::load [file join $lay::root xschem cells.tcl] [file join $lay::root sizing sizes.tcl]

# ---------------- flatten the cell to devices ----------------
# flat CELL PREFIX NETMAP -> appends {name type d g s b w l ng} or {name c12 conn} to ::flat
set flat {}
proc flatten {c prefix netmap} {
    foreach inst [dict get $::cells $c insts] {
        lassign $inst iname type conn params
        set n {}
        dict for {pin net} $conn {
            if {[dict exists $netmap $net]} { dict set n $pin [dict get $netmap $net] } \
            else { dict set n $pin "$prefix$net" }
        }
        switch $type {
            nmos - pmos {
                set ng [expr {[dict exists $params ng] ? int([dict get $params ng]) : 1}]
                lappend ::flat [list $prefix$iname $type [dict get $n d] [dict get $n g] [dict get $n s] [dict get $n b] \
                    [dict get $params w] [dict get $params l] $ng]
            }
            c12 { lappend ::flat [list $prefix$iname c12 $n] }
            cap { error "slice.tcl: a bare cap in $c ($iname): draw it in a cell of its own" }
            default {
                set m {}
                foreach pin [dict keys [dict get $::cells $type pins]] { dict set m $pin [dict get $n $pin] }
                flatten $type "$prefix$iname/" $m
            }
        }
    }
}
set top {}
foreach p [dict keys [dict get $cells slice pins]] { dict set top $p $p }
flatten slice "" $top
set ports [dict keys [dict get $cells slice pins]]

set nrow {}; set prow {}; set c12conn {}
foreach d $flat {
    switch [lindex $d 1] {
        nmos { lappend nrow $d }
        pmos { lappend prow $d }
        c12  { set c12conn [lindex $d 2] }
    }
    if {[lindex $d 1] in {nmos pmos} && [lindex $d 5] ne [expr {[lindex $d 1] eq "nmos" ? "vss" : "vdd"}]} {
        error "slice.tcl: [lindex $d 0] bulk [lindex $d 5]: the rows assume nmos b=vss, pmos b=vdd"
    }
}
if {$c12conn eq ""} { error "slice.tcl: no c12 instance in slice" }

# ---------------- device geometry (one trial placement per distinct device) ----------------
proc params {d} {
    lassign $d name type - - - - w l ng
    set top [expr {$type eq "pmos"}]
    # narrow devices (W/nf < 0.5): the generator's gate contact sits too close to the S/D
    # metal1 (M1.b): no generator contact, a poly extension with our own contact (handgate)
    if {$w/double($ng) < 0.5} { return [list w [lay::fmt [expr {$w/double($ng)}]] l $l nf $ng topc 0 botc 0] }
    # viagate 0: gate pads on metal1 only (the routing takes them out on metal1)
    list w [lay::fmt [expr {$w/double($ng)}]] l $l nf $ng topc $top botc [expr {!$top}] viagate 0
}
array set geo {}
set k 0
foreach d [concat $nrow $prow] {
    set key "[lindex $d 1] [params $d]"
    if {[info exists geo($key)]} continue
    set t [lay::dev trial[incr k] sg13_hv_[lindex $d 1] 0 0 [params $d]]
    set geo($key) $t
    select cell trial$k; delete; select clear
}
proc geo {d} { return $::geo([lindex $d 1] [params $d]) }

set cc 1.6     ;# S/D column of one device to the nearest column of its neighbour
set jog 0.8    ;# gate jog left of a device's leftmost column
# place a row: x of every device's origin, devices left to right, leftmost column at x0
proc place_row {row x0 yalign side} {
    global cc
    set out {}
    set x $x0
    foreach d $row {
        set g [geo $d]
        set cols [dict get $g cols]
        set c0 [lindex $cols 0 0]; set c1 [lindex $cols end 0]
        lassign [dict get $g bbox] b0 b1 b2 b3
        # rows: nmos tops aligned at yalign, pmos bottoms aligned at yalign
        set y [expr {$side eq "top" ? $yalign - $b3 : $yalign - $b1}]
        set ox [expr {$x - $c0}]
        lappend out [list $d [lay::g $ox] [lay::g $y]]
        set x [expr {$ox + $c1 + $cc}]
    }
    return [list $out [expr {$x - $cc}]]
}
set xdev0 6.0
lassign [place_row $nrow $xdev0 0.0 top] nplace nxend
set nbot 1e9
foreach p $nplace {
    lassign $p d ox y
    set nbot [expr {min($nbot, $y + [lindex [dict get [geo $d] bbox] 1])}]
}

# ---------------- nets and channel ----------------
set nets {}
foreach d [concat $nrow $prow] { foreach n [lrange $d 2 4] { if {$n ni $nets} { lappend nets $n } } }
foreach n [dict values $c12conn] { if {$n ni $nets} { lappend nets $n } }
foreach p $ports { if {$p ni $nets} { lappend nets $p } }
# c12 nets: t2 at the bottom of the channel, t1 at the top, vss in the middle (c12 is centred on it)
set t1n [dict get $c12conn t1]; set t2n [dict get $c12conn t2]; set c12vss [dict get $c12conn vss]
set rest [lmap n $nets { expr {$n in [list $t1n $t2n $c12vss] ? [continue] : $n} }]
set half [expr {[llength $rest]/2}]
set pitch 0.8
set c12half 14.6   ;# c12's t1/t2 pads sit 13.2 um from its centre: t1/t2 buses beyond +-14.6
set nmid [expr {max($half, int(ceil($c12half/$pitch)))}]
set order [concat [list $t2n] [lrange $rest 0 [expr {$half-1}]]]
while {[llength $order] < $nmid} { lappend order "" }
lappend order $c12vss
set upper [lrange $rest $half end]
foreach n $upper { lappend order $n }
while {[llength $order] < 2*$nmid} { lappend order "" }
lappend order $t1n
set ring_n_top 1.3       ;# p+ ring centre line above the NMOS row
set ych0 [expr {$ring_n_top + 1.4}]
set k 0
foreach n $order { if {$n ne ""} { set ybus($n) [expr {$ych0 + $k*$pitch}] }; incr k }
set ych1 [expr {$ych0 + ($k-1)*$pitch}]
set nw_y0 [expr {$ych1 + 1.6}]
set prow_y0 [expr {$nw_y0 + 1.3}]
lassign [place_row $prow $xdev0 $prow_y0 bottom] pplace pxend
set ptop -1e9
foreach p $pplace {
    lassign $p d ox y
    set ptop [expr {max($ptop, $y + [lindex [dict get [geo $d] bbox] 3])}]
}

# ---------------- draw the devices and their drops ----------------
proc drop2 {net x yfrom} { lay::drop $net $x $yfrom }
proc drop4 {net x yfrom} {
    global ybus
    lay::stack 2 4 $x $yfrom
    lay::vwire metal4 $x $yfrom $ybus($net) 0.2
    lay::via 3 $x $ybus($net)
    lay::touch $net $x
}
# poly extension and contact (polycont 0.23 x 0.16, poly around it 0.07, metal1 pad) out of
# the gate's end, 0.27 um beyond the generator's poly end: below the device for nmos, above for
# pmos. Returns the polycont rect as a gate pad.
proc handgate {info type} {
    lassign [lay::parse_mag [file join $lay::scratch [dict get $info cell].mag]] rects
    set x [dict get $info x]; set y [dict get $info y]
    lassign [lay::union_bbox [dict get $rects poly] $x $y] p0 q0 p1 q1
    set xc [expr {($p0+$p1)/2.0}]
    if {$type eq "nmos"} {
        lay::rect poly $p0 [expr {$q0-0.50}] $p1 [expr {$q0+0.01}]
        set c0 [expr {$q0-0.43}]
    } else {
        lay::rect poly $p0 [expr {$q1-0.01}] $p1 [expr {$q1+0.50}]
        set c0 [expr {$q1+0.27}]
    }
    lay::rect polycont [expr {$xc-0.115}] $c0 [expr {$xc+0.115}] [expr {$c0+0.16}]
    lay::rect metal1 [expr {$xc-0.215}] [expr {$c0-0.025}] [expr {$xc+0.215}] [expr {$c0+0.185}]
    return [list [list [expr {$xc-0.115}] $c0 [expr {$xc+0.115}] [expr {$c0+0.16}]]]
}
set k 0
set placelog {}
set gatebot 1e9; set gatetop -1e9
foreach p [concat $nplace $pplace] {
    lassign $p d ox y
    lassign $d name type nd ng ns
    set info [lay::dev d[incr k] sg13_hv_$type $ox $y [params $d]]
    lappend placelog [list $name $type [params $d] [dict get $info bbox] [dict get $info cols] [dict get $info gates]]
    set cols [dict get $info cols]
    if {![llength [dict get $info gates]]} { dict set info gates [handgate $info $type] }
    foreach c $cols {
        lassign $c cx cy0 cy1 t
        set net [expr {$t eq "D" ? $nd : $ns}]
        if {$type eq "nmos"} { drop2 $net $cx $cy1 } else {
            # stack 0.35 below the column foot: its metal2 pad clear of the gate pads
            lay::rect metal2 [expr {$cx-0.1}] [expr {$cy0-0.35}] [expr {$cx+0.1}] $cy1
            drop4 $net $cx [expr {$cy0-0.35}]
        }
        # narrow devices: the column's metal1 extended away from the gate (M1.d area)
        if {[lindex [params $d] 1] < 0.5} {
            if {$type eq "nmos"} { lay::rect metal1 [expr {$cx-0.15}] $cy0 [expr {$cx+0.15}] [expr {$cy1+0.25}] } \
            else { lay::rect metal1 [expr {$cx-0.15}] [expr {$cy0-0.25}] [expr {$cx+0.15}] $cy1 }
        }
    }
    # gates: a metal1 stub out of every gate pad (away from the device), one metal1 strip
    # through the stubs to the jog left of the device (clear of the S/D columns' metal1)
    set gs [dict get $info gates]
    set gy0 [lindex $gs 0 1]; set gy1 [lindex $gs 0 3]
    set xj [expr {[lindex $cols 0 0] - $jog}]
    set s [expr {$type eq "nmos" ? -1 : 1}]
    set yj [expr {$type eq "nmos" ? $gy0 - 0.3 : $gy1 + 0.3}]
    set gx1 -1e9
    foreach gr $gs {
        lassign $gr a0 b0 a1 b1
        set gx1 [expr {max($gx1, $a1)}]
        lay::rect metal1 [expr {$a0-0.1}] [expr {$type eq "nmos" ? $yj : $b0}] [expr {$a1+0.1}] [expr {$type eq "nmos" ? $b1 : $yj}]
    }
    lay::rect metal1 $xj [expr {$yj-0.11}] $gx1 [expr {$yj+0.11}]
    if {$type eq "nmos"} {
        lay::via 1 $xj $yj
        drop2 $ng $xj $yj
        set gatebot [expr {min($gatebot, $yj - 0.22)}]
    } else {
        lay::stack 1 4 $xj $yj
        lay::vwire metal4 $xj $yj $ybus($ng) 0.2
        lay::via 3 $xj $ybus($ng)
        lay::touch $ng $xj
        set gatetop [expr {max($gatetop, $yj + 0.22)}]
    }
}

# ---------------- wells and tap rings ----------------
set xrow1 [expr {max($nxend, $pxend)}]
set rx0 [expr {$xdev0 - $jog - 4.0}]
set rx1 [expr {$xrow1 + 2.0}]
set ry0 [expr {min($nbot, $gatebot) - 1.2}]
lay::subring $rx0 $ry0 $rx1 $ring_n_top
set nw_y1 [expr {max($ptop, $gatetop) + 1.1}]
lay::nwring $rx0 $nw_y0 $rx1 $nw_y1
# ring to bus: vdd from the n-well ring's bottom side, vss from the p+ ring's top side (metal1)
set xvd [expr {$rx0 + 1.2}]; set xvs [expr {$rx0 + 2.4}]
lay::rect metal1 [expr {$xvd-0.22}] $ybus(vdd) [expr {$xvd+0.22}] $nw_y0
lay::stack 1 3 $xvd $ybus(vdd); lay::touch vdd $xvd
lay::rect metal1 [expr {$xvs-0.22}] $ring_n_top [expr {$xvs+0.22}] $ybus(vss)
lay::stack 1 3 $xvs $ybus(vss); lay::touch vss $xvs

# ---------------- c12 ----------------
set c12mag [file join $lay::out c12.mag]
if {![file exists $c12mag]} { error "slice.tcl: build c12 first (layout/c12.tcl)" }
# c12 geometry from the same sizes as layout/c12.tcl
set u $size(c12_unit_um); set g $size(c12_gap_um); set gv $size(c12_gapv_um); set dw $size(c12_dummy_w_um)
set hx [expr {1.5*($u+$g) + $u/2.0}]
set xl [expr {-($hx + $g + $dw/2.0)}]
set yt [expr {$u/2.0 + $gv + $dw/2.0}]
set yjc [expr {$yt + $dw/2.0 + 2.5}]
set yv [expr {$u/2.0 + 1.2}]
set xsc [expr {$xl - $dw/2.0 - 3.05}]
set c12_l [expr {$xsc - 1.15}]
if {$yjc + 1.0 > $c12half} { error "slice.tcl: c12 taller than the channel allows (c12half)" }
set xt1 [expr {$rx1 + 4.0}]; set xt2 [expr {$xt1 + 4.5}]; set xvc [expr {$xt2 + 4.5}]   ;# TopMetal2 space 2.0
set ccx [lay::g [expr {$xvc + 3.0 - $c12_l}]]
set ccy $ybus($c12vss)
box [lay::fmt $ccx]um [lay::fmt $ccy]um [lay::fmt $ccx]um [lay::fmt $ccy]um
addpath $lay::out
getcell c12 child 0 0
identify xc12
# t1 / t2 (TopMetal2 pads above / below c12) to their buses: TopMetal2 over to x, down the stack
foreach {pin xs s} [list t1 $xt1 1 t2 $xt2 -1] {
    set net [dict get $c12conn $pin]
    set yp [expr {$ccy + $s*($yjc + 0.3)}]   ;# 2.0 um TopMetal2 space to the dummies' ties
    lay::hwire metal7 $yp $xs $ccx 2.0
    lay::vwire metal7 $xs $yp $ybus($net) 2.0
    lay::stack 3 7 $xs $ybus($net)
    lay::touch $net $xs
}
# vss: c12's TopMetal2 vss pad (left side, on its centre line) to the stack on the vss bus
lay::hwire metal7 $ccy $xvc [expr {$ccx + $xsc}] 2.0
lay::stack 3 7 $xvc $ccy; lay::touch $c12vss $xvc
# b1 / b2: metal4 pins on c12's left / right edge, metal4 to their buses (via3)
foreach {pin xe ye} [list b1 [expr {$ccx + $c12_l + 0.3}] [expr {$ccy - $yv}] b2 [expr {$ccx - $c12_l - 0.3}] [expr {$ccy + $yv}]] {
    set net [dict get $c12conn $pin]
    lay::vwire metal4 $xe $ye $ybus($net) 0.3
    lay::via 3 $xe $ybus($net)
    lay::touch $net $xe
}

# ---------------- buses and pins ----------------
set edge_l [expr {$rx0 - 1.5}]
foreach n [array names busx] {
    set xs [lsort -real $busx($n)]
    set a [lindex $xs 0]; set b [lindex $xs end]
    if {$n in $ports} { set a $edge_l }
    if {$a == $b} { set b [expr {$a + 0.5}] }
    lay::hwire metal3 $ybus($n) $a $b 0.4
}
foreach n $ports {
    set dir [dict get [dict get $cells slice pins] $n]
    set cls [expr {$dir eq "in" ? "input" : ($dir eq "out" ? "output" : "inout")}]
    lay::pin $n metal3 $edge_l [expr {$ybus($n)-0.2}] [expr {$edge_l+0.6}] [expr {$ybus($n)+0.2}] $cls
}
puts [format "slice: %d nmos, %d pmos, %d nets, channel %.1f um" [llength $nrow] [llength $prow] [llength $nets] [expr {$ych1-$ych0}]]
set f [open [file join $lay::out slice.place] w]; puts $f [join $placelog \n]; close $f
lay::finish
quit -noprompt

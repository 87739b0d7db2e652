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
        # a mirrored twin: its columns at -x of the unmirrored device's
        if {[info exists ::flipd([lindex $d 0])]} { lassign [list [expr {-$c1}] [expr {-$c0}]] c0 c1 }
        lassign [dict get $g bbox] b0 b1 b2 b3
        # rows: nmos tops aligned at yalign, pmos bottoms aligned at yalign
        set y [expr {$side eq "top" ? $yalign - $b3 : $yalign - $b1}]
        set ox [expr {$x - $c0}]
        lappend out [list $d [lay::g $ox] [lay::g $y]]
        set x [expr {$ox + $c1 + $cc}]
    }
    return [list $out [expr {$x - $cc}]]
}
# ---------------- mirrored placement ----------------
# The cell is symmetric under va <-> vs (fa <-> fb, b1 <-> b2, t1 <-> t2, cp <-> cn, q <-> qb,
# s1g <-> s2g, ...). The analog devices of both rows are drawn mirror-symmetric about one axis
# xa: the C1-side devices (lists below, outermost first) left of it, their twins at the
# mirrored places right of it; the digital block between them.
# Twins are named by the instance tables below (flattened names of xschem/cells.tcl: structure,
# no sizes); the net map follows from the device pairs and is checked for consistency.
set mtop {xt1a xt2b xt1b xt2a xfa xfb xia xib xpa xpb xs1g xs2g xs1r xs2r xs1 xs2 xl1 xl2 xg1 xg2 xi1 xi2}
set mcmp {xp1 xp2 xn1 xn2 xd1 xd2 xc1 xc2 xs1 xs2 xl1 xl2 xo1n xo2n xo1p xo2p}
proc swaptok {tok pairs} {
    foreach {a b} $pairs { if {$tok eq $a} { return $b }; if {$tok eq $b} { return $a } }
    return $tok
}
proc mirror_dev {name} {
    set p [split $name /]
    set first [lindex $p 0]
    lset p 0 [swaptok $first $::mtop]
    if {$first eq "xcmp" && [llength $p] > 1} { lset p 1 [swaptok [lindex $p 1] $::mcmp] }
    join $p /
}
set nleft {xt1a/xn xt1b/xn xs1r xs1g xcmp/xp1}
set pleft {xia xpa xfa xt1a/xp xt1b/xp}
# row = left + digital block + mirrored left, reversed; the twins (right of the axis) are drawn
# mirrored (flipd), gate jog on their right. The digital block (comparator, SR latch, steering
# logic) in the middle keeps the cell's order: twins side by side, short nets (the latch has
# to flip within the strobe at ss/85 C); its twin nets get buses of equal length instead.
proc mirror_row {row left} {
    set byname [dict create]
    foreach d $row { dict set byname [lindex $d 0] $d }
    set l {}; set r {}; set used {}
    foreach nm $left {
        set tw [mirror_dev $nm]
        foreach x [list $nm $tw] {
            if {![dict exists $byname $x]} { error "slice.tcl: device $x not in the cell (xschem/cells.tcl changed?)" }
        }
        if {$tw eq $nm} { error "slice.tcl: $nm has no twin" }
        lappend l [dict get $byname $nm]; set r [linsert $r 0 [dict get $byname $tw]]
        set ::flipd($tw) 1
        lappend used $nm $tw
    }
    set mid {}
    foreach d $row {
        set nm [lindex $d 0]
        if {$nm in $used} continue
        if {![dict exists $byname [mirror_dev $nm]]} { error "slice.tcl: $nm: no twin [mirror_dev $nm]" }
        lappend mid $d
    }
    concat $l $mid $r
}
set nrow [mirror_row $nrow $nleft]
set prow [mirror_row $prow $pleft]
# net map from the device pairs: twin terminals carry twin nets
set netmir [dict create]
foreach d [concat $nrow $prow] {
    set tw [mirror_dev [lindex $d 0]]
    set t [lsearch -inline -exact -index 0 [concat $nrow $prow] $tw]
    foreach i {2 3 4} {
        set n [lindex $d $i]; set m [lindex $t $i]
        # drain/source of a twin may come in the other order: checked below on the gate only
        if {$i == 3} {
            if {[dict exists $netmir $n] && [dict get $netmir $n] ne $m} { error "slice.tcl: net $n maps to [dict get $netmir $n] and $m" }
            dict set netmir $n $m
        }
    }
}
foreach d [concat $nrow $prow] {
    set t [lsearch -inline -exact -index 0 [concat $nrow $prow] [mirror_dev [lindex $d 0]]]
    foreach i {2 4} {
        set n [lindex $d $i]; set m [lindex $t $i]
        if {[dict exists $netmir $n] && [dict get $netmir $n] ne $m} {
            # a twin with drain and source swapped
            set m [lindex $t [expr {6 - $i}]]
            if {[dict get $netmir $n] ne $m} { error "slice.tcl: net $n maps to [dict get $netmir $n] and $m" }
        }
        if {![dict exists $netmir $n]} { dict set netmir $n $m }
    }
}
proc netmir {n} { expr {[dict exists $::netmir $n] ? [dict get $::netmir $n] : $n} }
proc rowspan {row} { lindex [place_row $row 0.0 0.0 top] 1 }
set xdev0 6.0
set xa [lay::g [expr {$xdev0 + max([rowspan $nrow], [rowspan $prow])/2.0}]]
lassign [place_row $nrow [expr {$xa - [rowspan $nrow]/2.0}] 0.0 top] nplace nxend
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
# analog group in the middle of the channel, mirror-symmetric about the vss bus on which c12
# is centred (c12's b1/t2 below its centre line, b2/t1 above), every analog bus between two
# vss shield tracks (~sN, tied together by a metal2 strap right of the rows):
#   vref t1 b2 fb | vss | fa b1 t2 vg   (top to bottom)
# twin digital nets (q/qb, s1g/s2g, ...) next to each other with a shield between (same
# neighbours, nearly the same drop lengths, no coupling between twins that switch in opposite
# directions), the self-symmetric nets (clocks, biases, supplies) at the channel's ends
set t1n [dict get $c12conn t1]; set t2n [dict get $c12conn t2]; set c12vss [dict get $c12conn vss]
set b1n [dict get $c12conn b1]; set b2n [dict get $c12conn b2]
foreach n {fa fb vg vref} { if {$n ni $nets} { error "slice.tcl: no net $n in slice" } }
foreach {x y} [list $t1n $t2n $b1n $b2n fa fb] { if {[netmir $x] ne $y} { error "slice.tcl: $x does not mirror to $y" } }
set alo [list vg $t2n $b1n fa]
set ahi [list fb $b2n $t1n vref]
set analog [concat $alo $ahi [list $c12vss]]
set pairs {}; set selfn {}
foreach n $nets {
    if {$n in $analog} continue
    set m [netmir $n]
    if {$m eq $n} { lappend selfn $n } elseif {$m ni $pairs} { lappend pairs $n $m }
}
set pitch 0.8
set nsh 0
set hs [expr {[llength $selfn]/2}]
set hp [expr {([llength $pairs]/2+1)/2*2}]
set order [lrange $selfn 0 [expr {$hs-1}]]
lappend order ~s[incr nsh]
foreach {n m} [lrange $pairs 0 [expr {$hp-1}]] { lappend order $n ~s[incr nsh] $m ~s[incr nsh] }
foreach n $alo { lappend order $n ~s[incr nsh] }
lappend order $c12vss
foreach n $ahi { lappend order ~s[incr nsh] $n }
lappend order ~s[incr nsh]
foreach {n m} [lrange $pairs $hp end] { lappend order $n ~s[incr nsh] $m ~s[incr nsh] }
foreach n [lrange $selfn $hs end] { lappend order $n }
set ring_n_top 1.3       ;# p+ ring centre line above the NMOS row
set ych0 [expr {$ring_n_top + 1.4}]
set k 0
foreach n $order { set ybus($n) [expr {$ych0 + $k*$pitch}]; incr k }
set ych1 [expr {$ych0 + ($k-1)*$pitch}]
puts "slice: channel bottom to top: $order"
set nw_y0 [expr {$ych1 + 1.6}]
set prow_y0 [expr {$nw_y0 + 1.3}]
lassign [place_row $prow [expr {$xa - [rowspan $prow]/2.0}] $prow_y0 bottom] pplace pxend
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
    lassign [lay::union_bbox [dict get $rects poly] 0 $y] p0 q0 p1 q1
    if {[dict get $info flip]} { lassign [list [expr {$x-$p1}] [expr {$x-$p0}]] p0 p1 } \
    else { set p0 [expr {$x+$p0}]; set p1 [expr {$x+$p1}] }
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
    set flip [info exists flipd($name)]
    set info [lay::dev d[incr k] sg13_hv_$type $ox $y [params $d] $flip]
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
    set xj [expr {$flip ? [lindex $cols end 0] + $jog : [lindex $cols 0 0] - $jog}]
    set s [expr {$type eq "nmos" ? -1 : 1}]
    set yj [expr {$type eq "nmos" ? $gy0 - 0.3 : $gy1 + 0.3}]
    set gx1 -1e9; set gx0 1e9
    foreach gr $gs {
        lassign $gr a0 b0 a1 b1
        set gx1 [expr {max($gx1, $a1)}]; set gx0 [expr {min($gx0, $a0)}]
        lay::rect metal1 [expr {$a0-0.1}] [expr {$type eq "nmos" ? $yj : $b0}] [expr {$a1+0.1}] [expr {$type eq "nmos" ? $b1 : $yj}]
    }
    if {$flip} { lay::rect metal1 $gx0 [expr {$yj-0.11}] $xj [expr {$yj+0.11}] } \
    else { lay::rect metal1 $xj [expr {$yj-0.11}] $gx1 [expr {$yj+0.11}] }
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
# b1 / b2: metal4 pins on c12's left edge (below / above its centre line), metal4 to their
# buses (via3): mirror images about the vss bus
foreach {pin ye} [list b1 [expr {$ccy - $yv}] b2 [expr {$ccy + $yv}]] {
    set net [dict get $c12conn $pin]
    set xe [expr {$ccx + $c12_l + 0.3}]
    lay::vwire metal4 $xe $ye $ybus($net) 0.3
    lay::via 3 $xe $ybus($net)
    lay::touch $net $xe
}

# ---------------- buses, shields and pins ----------------
set edge_l [expr {$rx0 - 1.5}]
array set ext {}
foreach n [array names busx] {
    set xs [lsort -real $busx($n)]
    set a [lindex $xs 0]; set b [lindex $xs end]
    if {$n in $ports} { set a $edge_l }
    if {$a == $b} { set b [expr {$a + 0.5}] }
    set ext($n) [list $a $b]
}
# Bus extents mirror-symmetric about the axis xa, so that a bus crosses the drops of a net and
# of its twin alike (a clock bus reaching further on one side kicks one follower output more):
# a self-symmetric net's bus covers its extent and the extent's mirror image, an analog twin
# pair's buses are each other's mirror images (covering both nets' drops). Clamped to the left
# edge; t1/t2 (which run on to c12) keep the union of the two.
proc mir {x} { expr {2.0*$::xa - $x} }
proc symext {a b} { list [expr {max($::edge_l, min($a, [mir $b]))}] [expr {max($b, [mir $a])}] }
foreach {m1 m2} [list $t1n $t2n] {
    lassign $ext($m1) a1 b1_; lassign $ext($m2) a2 b2_
    set ext($m1) [list [expr {min($a1,$a2)}] [expr {max($b1_,$b2_)}]]
    set ext($m2) $ext($m1)
}
foreach {m1 m2} [list $b1n $b2n fa fb va vs] {
    if {![info exists ext($m1)] || ![info exists ext($m2)]} continue
    lassign $ext($m1) a1 b1_; lassign $ext($m2) a2 b2_
    set a [expr {min($a1, [mir $b2_])}]; set b [expr {max($b1_, [mir $a2])}]
    set ext($m1) [list [expr {max($edge_l, $a)}] $b]
    set ext($m2) [list [expr {max($edge_l, [mir $b])}] [mir $a]]
}
# digital twins (the latch block keeps the cell's order, not mirrored): equal length, the
# shorter bus lengthened at its end towards the axis (short: the latch must flip at ss/85 C)
foreach {m1 m2} $pairs {
    if {$m1 in {va vs} || ![info exists ext($m1)] || ![info exists ext($m2)]} continue
    lassign $ext($m1) a1 b1_; lassign $ext($m2) a2 b2_
    set l1 [expr {$b1_-$a1}]; set l2 [expr {$b2_-$a2}]
    if {$l1 < $l2} { lassign [list $m1 $a1 $b1_ [expr {$l2-$l1}]] m a b dl } else { lassign [list $m2 $a2 $b2_ [expr {$l1-$l2}]] m a b dl }
    if {abs($a - $xa) < abs($b - $xa)} { set a [expr {$a - $dl}] } else { set b [expr {$b + $dl}] }
    set ext($m) [list $a $b]
}
foreach n $selfn { if {[info exists ext($n)]} { set ext($n) [symext {*}$ext($n)] } }
foreach n {vg vref} { set ext($n) [symext {*}$ext($n)] }
# shields: vss metal3 tracks over their neighbours' extent + 1 um, tied by a metal2 strap
# right of the rows (the connector zone to c12 has no device drops)
set xstrap [expr {$rx1 + 1.5}]
set shields [lsearch -all -inline -glob $order ~s*]
foreach sh $shields {
    set i [lsearch -exact $order $sh]
    set a 1e9; set b -1e9
    foreach nb [list [lindex $order [expr {$i-1}]] [lindex $order [expr {$i+1}]]] {
        if {$nb eq "" || ![info exists ext($nb)]} continue
        lassign $ext($nb) p q
        set a [expr {min($a,$p)}]; set b [expr {max($b,$q)}]
    }
    set ext($sh) [symext [expr {max($edge_l, $a - 1.0)}] [expr {max($b + 1.0, $xstrap + 0.5)}]]
    lay::via 2 $xstrap $ybus($sh)
}
set ys [lmap sh $shields { set ybus($sh) }]
lay::vwire metal2 $xstrap [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
lay::via 2 $xstrap $ybus($c12vss)
if {[lindex $ext($c12vss) 1] < $xstrap} { lset ext($c12vss) 1 $xstrap }
foreach n [array names ext] {
    lassign $ext($n) a b
    # 0.44: as wide as a via2 pad (two pads 0.4-0.6 um apart leave no notch)
    lay::hwire metal3 $ybus($n) $a $b 0.44
    # internal slice-level nets labelled (readable extraction; LVS matches by topology)
    # (subcell nets as xcmp_xn: a / in a label would read as hierarchy)
    if {$n ni $ports && ![string match ~s* $n]} {
        box [lay::fmt $a]um [lay::fmt $ybus($n)]um [lay::fmt $a]um [lay::fmt $ybus($n)]um
        label [string map {/ _} $n] c metal3
    }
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

# layout/slice.tcl - the differencing slice `slice` (xschem/cells.tcl), generated from the cell
# description itself: xschem/cells.tcl is read with sizing/sizes.tcl (scripts/cells_db.tcl) and
# flattened down to transistors (the subcells tg, cmp, nand2, nor2, inv are drawn flat; netgen
# flattens them on the schematic side); c12 (layout/c12.tcl, built first) is placed as a subcell.
# So the devices, their sizes and their connections come from the one description: LVS checks
# the drawing, not a second copy of the netlist.
# Floor plan (channel routing, bottom to top), two regions side by side:
#   NMOS rows (gate contacts below the devices) in one p+ substrate tap ring (vss)
#   channels: one metal3 bus per net; the digital region's (comparator, latch, logic) and the
#     analog region's (mirror-symmetric devices, shields) have their own height, the nets of
#     both regions share the bottom tracks
#   PMOS rows (gate contacts above the devices), one n-well with its n+ tap ring per region
#   c12 right of the analog region, centred on the shield between b1 and b2.
# NMOS S/D columns run up on metal2 to their bus (via2); NMOS gates: metal1 from the gate pads to
# a jog left of the device (right of a flipped twin), via1, metal2 up. PMOS S/D columns:
# via2+via3 at the column foot, metal4 down to the bus (via3); PMOS gates: metal1 to the jog,
# stack to metal4, metal4 down. Within a row every drop has its own x (>= 0.78 um apart), the
# two rows use different metals, so drops never meet; buses only meet drops through the via at
# their own bus. Shield tracks (vss) join on a metal2 strap right of the rows.
# Pins: every slice port is its metal3 bus, at the left edge; analog-only ports at the left end
# of their bus in the analog region.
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
set nleft {xs1r xs1g xcmp/xp1 xt1a/xn xt1b/xn}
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
    list [concat $l $r] $mid
}
lassign [mirror_row $nrow $nleft] nan ndig
lassign [mirror_row $prow $pleft] pan pdig
set nrow [concat $ndig $nan]; set prow [concat $pdig $pan]
foreach d [concat $ndig $pdig] { set region([lindex $d 0]) D }
foreach d [concat $nan $pan] { set region([lindex $d 0]) A }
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
# Floor plan: a digital region (comparator, SR latch, steering logic: the cell's order, twins
# side by side) left, an analog region (the mirrored devices, axis xa) right, c12 right of it.
# One p+ ring round both NMOS rows; each region has its own channel height, PMOS row and n-well
# ring: the digital nets cross only the digital channel (short drops: the latch has to flip
# within the strobe at ss/85 C), the analog nets only the analog one.
set xdev0 6.0
set wdig [expr {max([rowspan $ndig], [rowspan $pdig])}]
set rdx1 [expr {$xdev0 + $wdig + 2.0}]     ;# digital n-well ring, right side (centre line)
set rax0 [expr {$rdx1 + 3.0}]              ;# analog n-well ring, left side
set wan [expr {max([rowspan $nan], [rowspan $pan])}]
set xa [lay::g [expr {$rax0 + $jog + 4.0 + $wan/2.0}]]
set ha [expr {$wan/2.0 + 2.0}]             ;# analog region: xa +- ha
proc place_two {dig an yalign side} {
    lassign [place_row $dig $::xdev0 $yalign $side] p1 e1
    lassign [place_row $an [expr {$::xa - [rowspan $an]/2.0}] $yalign $side] p2 e2
    list [concat $p1 $p2] $e2
}
lassign [place_two $ndig $nan 0.0 top] nplace nxend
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
set t1n [dict get $c12conn t1]; set t2n [dict get $c12conn t2]; set c12vss [dict get $c12conn vss]
set b1n [dict get $c12conn b1]; set b2n [dict get $c12conn b2]
foreach n {fa fb vg vref vdd} { if {$n ni $nets} { error "slice.tcl: no net $n in slice" } }
foreach {x y} [list $t1n $t2n $b1n $b2n fa fb] { if {[netmir $x] ne $y} { error "slice.tcl: $x does not mirror to $y" } }
# net regions: D (digital devices only), A (analog devices, c12), DA (both)
foreach d [concat $nrow $prow] { foreach n [lrange $d 2 4] { set inreg($n,$region([lindex $d 0])) 1 } }
foreach n [dict values $c12conn] { set inreg($n,A) 1 }
foreach n $nets {
    set r [expr {[info exists inreg($n,D)] ? "D" : ""}][expr {[info exists inreg($n,A)] ? "A" : ""}]
    if {$r eq ""} { error "slice.tcl: net $n on no device" }
    set nreg($n) $r
}
# order of a set of twin pairs by preference (listed first = placed outermost)
proc byprefs {pairs prefs} {
    set out {}
    foreach p $prefs { set i [lsearch -exact $pairs $p]; if {$i >= 0} { lappend out [lindex $pairs [expr {$i & ~1}]] [lindex $pairs [expr {$i | 1}]] } }
    foreach {a b} $pairs { if {$a ni $out} { lappend out $a $b } }
    set out
}
proc classify {want} {
    set pairs {}; set selfn {}
    foreach n $::nets {
        if {$::nreg($n) ne $want} continue
        set m [netmir $n]
        if {$m eq $n} { lappend selfn $n } elseif {$m ni $pairs} { lappend pairs $n $m }
    }
    list $pairs $selfn
}
# palindrome: A1 A2 .. An X.. M(An) .. M(A1): every twin's neighbours are the twin images
proc palin {pairs mid} {
    set lo {}; set hi {}
    foreach {a b} $pairs { lappend lo $a; set hi [linsert $hi 0 $b] }
    concat $lo $mid $hi
}
# tracks shared by both regions (bottom of both channels): the DA nets as a palindrome round
# a quiet one, vss and vdd outside it, further DA nets (p2b) beyond
lassign [classify DA] dapairs daself
foreach n {vss vdd} { if {$n ni $daself} { error "slice.tcl: $n not in both regions" } }
set dapairs [byprefs $dapairs {s1g xcmp/xn s1r}]
set damid [expr {"xcmp/ps" in $daself ? "xcmp/ps" : [lindex [lmap n $daself { expr {$n in {vss vdd} ? [continue] : $n} }] 0]}]
set daout [lmap n $daself { expr {$n in [list vss vdd $damid] ? [continue] : $n} }]
# one net in the palindrome's centre (two would give the inner twins different neighbours)
set datr [concat [list vss] [palin $dapairs [list $damid]] [list vdd] $daout]
# digital region above them: digital twins as a palindrome round a comparator node, the other
# digital self-symmetric nets split to its ends (quiet ones next to it)
lassign [classify D] dpairs dself
set dpairs [byprefs $dpairs {xg1/m xl1/m xs1/m sb cp xcmp/ln q}]
set dx [expr {"xcmp/t2" in $dself ? "xcmp/t2" : [lindex $dself 0]}]
set dends [lmap n $dself { expr {$n eq $dx ? [continue] : $n} }]
set dquiet [lmap n {vbn xcmp/ps} { expr {$n in $dends ? $n : [continue]} }]
set dends [concat [lmap n $dends { expr {$n in $dquiet ? [continue] : $n} }] $dquiet]
set hd [expr {[llength $dends]/2}]
set dtr [concat [lrange $dends $hd end] [palin $dpairs [list $dx]] [lrange $dends 0 [expr {$hd-1}]]]
if {[llength $dquiet] == 2} {
    set dtr [concat [lrange $dends 0 end-2] [lindex $dquiet 0] [palin $dpairs [list $dx]] [lindex $dquiet 1]]
}
# analog region above the shared tracks: the nmos-gate clocks (short drops from the NMOS row),
# then the NMOS-side analog nets, every analog bus between two vss shields (tied by a metal2
# strap right of the rows) and twins next to each other (drops of nearly the same length):
#   vref vg t2 t1 b1 b2, c12 centred on the shield ~sc between b1 and b2 (equal b1/b2 legs
# to its left-edge pins); then the other analog twins (va/vs) round a quiet bias, the PMOS-
# side clocks and supplies, and on top, next to the PMOS row, the follower outputs fa fb
lassign [classify A] apairs aself
foreach n [list $t1n $t2n $b1n $b2n fa fb] { if {$n ni $apairs} { error "slice.tcl: $n not an analog twin" } }
foreach n {vg vref} { if {$n ni $aself} { error "slice.tcl: $n not analog-only" } }
set atr [lmap n {p1 p2} { expr {$n in $aself ? $n : [continue]} }]
set nsh 0
foreach n [list vref vg $t2n $t1n $b1n $b2n] {
    lappend atr [expr {$n eq $b2n ? "~sc" : "~s[incr nsh]"}] $n
}
lappend atr ~s[incr nsh]
set used [concat $atr [list fa fb]]
set aq [lmap n {vbp vpre} { expr {$n in $aself ? $n : [continue]} }]
set k 0
foreach {a b} $apairs {
    if {$a in $used} continue
    set x [lindex $aq $k]; incr k
    if {$x eq ""} { error "slice.tcl: no quiet analog net left to sit between $a and $b" }
    lappend atr $a $x $b ~s[incr nsh]
    lappend used $a $b $x
}
foreach n $aself { if {$n ni $used} { lappend atr $n; lappend used $n } }
# the follower outputs last, next to the PMOS row (most of their drops come from it)
foreach n {fa fb} { lappend atr ~s[incr nsh] $n }
lappend atr ~s[incr nsh]
set agrp [concat [lsearch -all -inline -glob $atr ~s*] [list vref vg $t1n $t2n $b1n $b2n fa fb]]
# every net exactly once
set all [concat $datr $dtr $atr]
foreach n $nets { if {[llength [lsearch -all -exact $all $n]] != 1} { error "slice.tcl: net $n placed [llength [lsearch -all -exact $all $n]] times in the channel" } }
set pitch 0.8
set apitch 1.2
set ring_n_top 1.3       ;# p+ ring centre line above the NMOS rows
set ych0 [expr {$ring_n_top + 1.4}]
set k 0
foreach n [concat $datr $dtr] { set ybus($n) [expr {$ych0 + $k*$pitch}]; incr k }
set ych1d [expr {$ych0 + ($k-1)*$pitch}]
# the analog group (agrp: analog nets and their shields) at a wider pitch: less sidewall C
# on the bottom plates and follower outputs (their load sets the settling at ss/85 C)
set y [expr {$ych0 + ([llength $datr]-1)*$pitch}]
set prev ""
foreach n $atr {
    set y [expr {$y + ($n in $agrp && $prev in $agrp ? $apitch : $pitch)}]
    set ybus($n) $y
    set prev $n
}
set ych1a $y
set shields [lsearch -all -inline -glob $atr ~s*]
puts "slice: shared tracks: $datr"
puts "slice: digital channel above: $dtr"
puts "slice: analog channel above: $atr"
set nw_y0d [expr {$ych1d + 1.6}]; set nw_y0a [expr {$ych1a + 1.6}]
lassign [place_row $pdig $xdev0 [expr {$nw_y0d + 1.3}] bottom] pp1
lassign [place_row $pan [expr {$xa - [rowspan $pan]/2.0}] [expr {$nw_y0a + 1.3}] bottom] pp2 pxend
set pplace [concat $pp1 $pp2]
array set ptop {D -1e9 A -1e9}
array set gatetop {D -1e9 A -1e9}
foreach p $pplace {
    lassign $p d ox y
    set r $region([lindex $d 0])
    set ptop($r) [expr {max($ptop($r), $y + [lindex [dict get [geo $d] bbox] 3])}]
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
set gatebot 1e9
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
        set gatetop($region($name)) [expr {max($gatetop($region($name)), $yj + 0.22)}]
    }
}

# ---------------- wells and tap rings ----------------
set xrow1 [expr {max($nxend, $pxend)}]
set rx0 [expr {$xdev0 - $jog - 4.0}]
set rx1 [expr {$xrow1 + 2.0}]
set ry0 [expr {min($nbot, $gatebot) - 1.2}]
lay::subring $rx0 $ry0 $rx1 $ring_n_top
lay::nwring $rx0 $nw_y0d $rdx1 [expr {max($ptop(D), $gatetop(D)) + 1.1}]
lay::nwring $rax0 $nw_y0a $rx1 [expr {max($ptop(A), $gatetop(A)) + 1.1}]
# ring to bus: vdd from each n-well ring's bottom side, vss from the p+ ring's top side (metal1)
set xvd [expr {$rx0 + 1.2}]; set xvs [expr {$rx0 + 2.4}]; set xva [expr {$rax0 + 1.2}]
foreach {x y} [list $xvd $nw_y0d $xva $nw_y0a] {
    lay::rect metal1 [expr {$x-0.22}] $ybus(vdd) [expr {$x+0.22}] $y
    lay::stack 1 3 $x $ybus(vdd); lay::touch vdd $x
}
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
set ccy $ybus(~sc)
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
lay::stack 3 7 $xvc $ccy; lay::touch ~sc $xvc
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
set alo [expr {$xa - $ha}]      ;# analog-only buses stay right of this (digital buses share their tracks)
array set ext {}
foreach n [array names busx] {
    set xs [lsort -real $busx($n)]
    set a [lindex $xs 0]; set b [lindex $xs end]
    # a port's pin on the left edge, except an analog-only one: at its bus's left end
    if {$n in $ports && $nreg($n) ne "A"} { set a $edge_l }
    if {$a == $b} { set b [expr {$a + 0.5}] }
    set ext($n) [list $a $b]
}
# Bus extents mirror-symmetric about the axis xa within the analog region, so that a bus
# crosses the drops of a net and of its twin alike (a clock bus reaching further on one side
# kicks one follower output more): a self-symmetric net covers the mirror image of its part
# inside the region, an analog twin pair's buses are each other's mirror images (covering both
# nets' drops; clamped to the region); t1/t2 and b1/b2 (which run on to c12) keep their union
# (short: their tgs and switches sit next to the axis), twin nets of both regions the union,
# digital twins equal length.
proc mir {x} { expr {2.0*$::xa - $x} }
proc symreg {a b} {
    set lo [expr {max($a, $::xa - $::ha)}]; set hi [expr {min($b, $::xa + $::ha)}]
    if {$lo >= $hi} { return [list $a $b] }
    list [expr {min($a, [mir $hi])}] [expr {max($b, [mir $lo])}]
}
foreach {m1 m2} [concat [list $t1n $t2n $b1n $b2n] $dapairs] {
    lassign $ext($m1) a1 b1_; lassign $ext($m2) a2 b2_
    set ext($m1) [list [expr {min($a1,$a2)}] [expr {max($b1_,$b2_)}]]
    set ext($m2) $ext($m1)
}
foreach {m1 m2} $apairs {
    if {$m1 in [list $t1n $t2n $b1n $b2n]} continue
    lassign $ext($m1) a1 b1_; lassign $ext($m2) a2 b2_
    set a [expr {min($a1, [mir $b2_])}]; set b [expr {max($b1_, [mir $a2])}]
    set ext($m1) [list [expr {max($alo, $a)}] $b]
    set ext($m2) [list [expr {max($alo, [mir $b])}] [mir $a]]
}
foreach {m1 m2} $dpairs {
    lassign $ext($m1) a1 b1_; lassign $ext($m2) a2 b2_
    set l1 [expr {$b1_-$a1}]; set l2 [expr {$b2_-$a2}]
    if {$l1 < $l2} { lassign [list $m1 $a1 $b1_ [expr {$l2-$l1}]] m a b dl } else { lassign [list $m2 $a2 $b2_ [expr {$l1-$l2}]] m a b dl }
    set a [expr {$a - $dl}]
    if {$a < $edge_l} { set b [expr {$b + $edge_l - $a}]; set a $edge_l }
    set ext($m) [list $a $b]
}
foreach n [concat $daself $aself] { set ext($n) [symreg {*}$ext($n)] }
foreach n $aself { lset ext($n) 0 [expr {max($alo, [lindex $ext($n) 0])}] }
# shields: vss metal3 tracks over their neighbours' extent + 1 um (mirror-symmetric), tied by
# a metal2 strap right of the rows (the connector zone to c12 has no device drops) to vss
set xstrap [expr {$rx1 + 1.5}]
foreach sh $shields {
    set i [lsearch -exact $atr $sh]
    set a 1e9; set b -1e9
    foreach nb [list [lindex $atr [expr {$i-1}]] [lindex $atr [expr {$i+1}]]] {
        if {$nb eq "" || ![info exists ext($nb)]} continue
        lassign $ext($nb) p q
        set a [expr {min($a,$p)}]; set b [expr {max($b,$q)}]
    }
    if {$sh eq "~sc"} { set b [expr {max($b, [lindex $ext(~sc) 1])}] }
    lassign [symreg [expr {$a - 1.0}] [expr {max($b + 1.0, $xstrap + 0.5)}]] a b
    set ext($sh) [list [expr {max($alo, $a)}] $b]
    lay::via 2 $xstrap $ybus($sh)
}
lay::vwire metal2 $xstrap $ybus(vss) [tcl::mathfunc::max {*}[lmap sh $shields { set ybus($sh) }]] 0.3
lay::via 2 $xstrap $ybus(vss)
if {[lindex $ext(vss) 1] < $xstrap} { lset ext(vss) 1 $xstrap }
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
    set xp [lindex $ext($n) 0]
    lay::pin $n metal3 $xp [expr {$ybus($n)-0.2}] [expr {$xp+0.6}] [expr {$ybus($n)+0.2}] $cls
}
puts [format "slice: %d nmos, %d pmos, %d nets, channels %.1f (digital) / %.1f (analog) um" [llength $nrow] [llength $prow] [llength $nets] [expr {$ych1d-$ych0}] [expr {$ych1a-$ych0}]]
set f [open [file join $lay::out slice.place] w]; puts $f [join $placelog \n]; close $f
lay::finish
quit -noprompt

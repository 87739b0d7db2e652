# layout/ota.tcl - the telescopic OTA `ota` (xschem/cells.tcl): pins vg vr out vbn vcn vcp vdd vss.
#   xt  nmos t   vbn vss   tail            x1/x2 nmos d1/d2 vr/vg t  input pair (ng fingers each)
#   x3/x4 nmos x1/out vcn d1/d2 cascodes   x5/x6 pmos x1/out vcp a1/a2  cascodes
#   x7/x8 pmos a1/a2 x1 vdd mirror
# Floor plan (channel routing): one NMOS row (cascodes, tail, input pair), one PMOS row in an
# n-well with its n+ tap ring (vdd); every S/D contact column runs on metal2 into the channel
# between the rows to a metal3 net bus; NMOS gates run down to metal3 buses below the NMOS row,
# PMOS gates up to buses above the PMOS row; x1 (mirror gate) joins its channel bus on metal4.
# The input pair: 2 x ng single-finger devices of W/ng each (sum = W; netgen merges parallel
# devices), interleaved A B B A A B B A ... (common centroid along the row).
# A closed p+ substrate guard ring (vss) surrounds the whole amplifier.
# Run: magic -dnull -noconsole -rcfile <kit magicrc> layout/ota.tcl [-out build/layout] [-fault short|noring|ringgap|ringgap1]
#   ringgap1: the edge twin of ringgap, a gap of one 5 nm grid step (Magic's internal unit here)
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cell [lay::init ota]

set ng [expr {int(ceil($size(ota_in_w_um)/10.0))}]   ;# as in xschem/cells.tcl
set wf [lay::g [expr {$size(ota_in_w_um)/double($ng)}]]

# ---------------- NMOS row (centre line y = 0) ----------------
set nrow {}
set x 0.0
foreach {inst w l} [list x3 $size(ota_ncas_w_um) $size(ota_ncas_l_um) x4 $size(ota_ncas_w_um) $size(ota_ncas_l_um)] {
    lappend nrow [list $inst sg13_hv_nmos $x $w $l]
    set x [expr {$x + $l + 3.0}]
}
set x [expr {$x + 0.5}]
lappend nrow [list xt sg13_hv_nmos $x $size(ota_tail_w_um) $size(ota_tail_l_um)]
set x [expr {$x + $size(ota_tail_l_um) + 3.0}]
# common-centroid order of the pair's fingers
set order {}
for {set k 0} {[llength $order] < 2*$ng} {incr k} {
    lappend order [expr {($k % 4 == 0 || $k % 4 == 3) ? "x1" : "x2"}]
}
set pitchp [expr {$size(ota_in_l_um) + 2.0}]
set k 0
foreach who $order {
    lappend nrow [list ${who}_[incr k] sg13_hv_nmos $x $wf $size(ota_in_l_um)]
    set x [expr {$x + $pitchp}]
}
set nrow_x1 $x

# net of each terminal: inst -> {D S G}
array set term {
    x3 {x1 d1 vcn} x4 {out d2 vcn} xt {t vss vbn}
    x1 {d1 t vr} x2 {d2 t vg}
    x5 {x1 a1 vcp} x6 {out a2 vcp} x7 {a1 vdd x1} x8 {a2 vdd x1}
}
# channel bus order (bottom to top) and gate buses
set chan {vss t d1 d2 x1 out a1 a2 vdd}
set nmos_top 0.0
set devs {}
foreach d $nrow {
    lassign $d inst type x w l
    set info [lay::dev $inst $type $x 0 [list w $w l $l nf 1 topc 0 botc 1]]
    lappend devs $info
    set nmos_top [expr {max($nmos_top, [lindex [dict get $info bbox] 3])}]
}
set nmos_bot 0.0
foreach info $devs { set nmos_bot [expr {min($nmos_bot, [lindex [dict get $info bbox] 1])}] }

# channel geometry
set bus_pitch 1.0
set ych0 [expr {$nmos_top + 1.2}]
set k 0
foreach n $chan { set ybus($n) [expr {$ych0 + $k*$bus_pitch}]; incr k }
set ych1 $ybus(vdd)
# nmos gate buses below the row
set k 0
foreach n {vcn vbn vg vr} { set ybus($n) [expr {$nmos_bot - 1.0 - $k*$bus_pitch}]; incr k }

# ---------------- PMOS row in an n-well ----------------
set pw_max [expr {max($size(ota_pcas_w_um),$size(ota_pmir_w_um))}]
set nw_y0 [expr {$ych1 + 1.6}]                ;# n-well ring centre line, bottom side
set prow_y [expr {$nw_y0 + 1.3 + $pw_max/2.0}]
set px [expr {$nrow_x1 > 30 ? 12.0 : 8.0}]
set px0 $px
set pdevs {}
foreach {inst w l} [list x5 $size(ota_pcas_w_um) $size(ota_pcas_l_um) x7 $size(ota_pmir_w_um) $size(ota_pmir_l_um) \
                         x8 $size(ota_pmir_w_um) $size(ota_pmir_l_um) x6 $size(ota_pcas_w_um) $size(ota_pcas_l_um)] {
    set px [expr {$px + $l/2.0 + 1.0}]
    set info [lay::dev $inst sg13_hv_pmos $px $prow_y [list w $w l $l nf 1 topc 1 botc 0]]
    lappend pdevs $info
    set px [expr {$px + $l/2.0 + 2.2}]
}
set pmos_top 0.0; set pmos_bot 1e9
foreach info $pdevs {
    set pmos_top [expr {max($pmos_top, [lindex [dict get $info bbox] 3])}]
    set pmos_bot [expr {min($pmos_bot, [lindex [dict get $info bbox] 1])}]
}
set nw_y1 [expr {$pmos_top + 1.1}]
set nw_x0 [expr {$px0 - 0.2}]; set nw_x1 [expr {$px + 0.2}]
set k 0
foreach n {x1g vcp} { set ybus($n) [expr {$nw_y1 + 1.6 + $k*$bus_pitch}]; incr k }

# ---------------- connections ----------------
# channel routing helpers lay::drop / lay::touch (global arrays ybus, busx)
interp alias {} touch {} lay::touch
interp alias {} drop {} lay::drop
foreach info [concat $devs $pdevs] {
    set inst [dict get $info inst]
    set base [lindex [split $inst _] 0]
    lassign $term($base) nd ns ngt
    set isp [string match *pmos [dict get $info type]]
    foreach c [dict get $info cols] {
        lassign $c cx cy0 cy1 t
        set net [expr {$t eq "D" ? $nd : $ns}]
        if {$isp} { drop $net $cx $cy0 } else { drop $net $cx $cy1 }
    }
    foreach gr [dict get $info gates] {
        lassign $gr gx0 gy0 gx1 gy1
        set gx [expr {($gx0+$gx1)/2.0}]
        set gn [expr {$isp && $ngt eq "x1" ? "x1g" : $ngt}]
        drop $gn $gx [expr {($gy0+$gy1)/2.0}]
    }
}

# substrate guard ring (vss) around the amplifier, n-well ring (vdd) around the PMOS row
set xmin 1e9; set xmax -1e9
foreach n [array names busx] { foreach v $busx($n) { set xmin [expr {min($xmin,$v)}]; set xmax [expr {max($xmax,$v)}] } }
set gr_x0 [expr {min($xmin, [lindex [dict get [lindex $devs 0] bbox] 0]) - 2.5}]
set gr_x1 [expr {max($xmax, $nrow_x1) + 2.5}]
set gr_y0 [expr {$ybus(vr) - 1.2}]
set gr_y1 [expr {$ybus(vcp) + 1.2}]
lay::nwring $nw_x0 $nw_y0 $nw_x1 $nw_y1

# the x1 gate bus of the mirror joins the channel bus x1 on metal4 (right of the PMOS row)
set xv [expr {$nw_x1 + 2.0}]
lay::via 3 $xv $ybus(x1); touch x1 $xv
lay::stack 2 4 $xv $ybus(x1g); touch x1g $xv
lay::vwire metal4 $xv $ybus(x1) $ybus(x1g) 0.3
# vdd bus to the n-well ring (bottom side), right of the PMOS row inside the ring
set xvd [expr {$nw_x1 - 1.0}]
lay::stack 1 3 $xvd $ybus(vdd); touch vdd $xvd
lay::rect metal1 [expr {$xvd-0.22}] $ybus(vdd) [expr {$xvd+0.22}] [expr {$nw_y0 + 0.08}]
# vss bus to the guard ring (right side)
set xvs [expr {$gr_x1 - 0.8}]
lay::stack 1 3 $xvs $ybus(vss); touch vss $xvs
lay::rect metal1 $xvs [expr {$ybus(vss)-0.22}] [expr {$gr_x1+0.08}] [expr {$ybus(vss)+0.22}]

# the buses (metal3, 0.4 um); input/bias buses and out run out to the cell edge as pins
set edge_l [expr {$gr_x0 - 1.0}]; set edge_r [expr {$gr_x1 + 1.0}]
foreach n [array names busx] {
    set xs [lsort -real $busx($n)]
    set a [lindex $xs 0]; set b [lindex $xs end]
    if {$n in {vr vg vbn vcn vcp}} { set a $edge_l }
    if {$n eq "out"} { set b $edge_r }
    lay::hwire metal3 $ybus($n) $a $b 0.4
}
foreach {n dir} {vr input vg input vbn input vcn input vcp input} {
    lay::pin $n metal3 $edge_l [expr {$ybus($n)-0.2}] [expr {$edge_l+0.6}] [expr {$ybus($n)+0.2}] $dir
}
lay::pin out metal3 [expr {$edge_r-0.6}] [expr {$ybus(out)-0.2}] $edge_r [expr {$ybus(out)+0.2}] output

if {$lay::fault ne "noring"} {
    lay::subring $gr_x0 $gr_y0 $gr_x1 $gr_y1
}
set ym [expr {($gr_y0+$gr_y1)/2.0}]
lay::pin vss metal1 [expr {$gr_x0-0.08}] [expr {$ym-0.5}] [expr {$gr_x0+0.08}] [expr {$ym+0.5}]
set ymn [expr {($nw_y0+$nw_y1)/2.0}]
lay::pin vdd metal1 [expr {$nw_x0-0.08}] [expr {$ymn-0.5}] [expr {$nw_x0+0.08}] [expr {$ymn+0.5}]

switch -- $lay::fault {
    "" - noring {}
    ringgap - ringgap1 {
        # a 1.5 um (ringgap1: 0.005 um) section of the ring's bottom side removed (taps and
        # metal1): open ring
        set xg [expr {($gr_x0+$gr_x1)/2.0}]
        set ga [expr {$xg-0.75}]; set gb [expr {$xg+0.75}]
        if {$lay::fault eq "ringgap1"} { set ga [lay::g $xg]; set gb [expr {$ga+0.005}] }
        foreach lt {hvpsd hvpsc metal1} {
            lay::erase_rect $lt $ga [expr {$gr_y0-0.6}] $gb [expr {$gr_y0+0.6}]
        }
    }
    short {
        # out shorted to x1 (adjacent channel buses) on metal3
        lay::vwire metal3 [expr {$xv - 1.0}] $ybus(x1) $ybus(out) 0.4
    }
    default { error "ota.tcl: unknown fault $lay::fault (short noring ringgap ringgap1)" }
}
lay::finish
quit -noprompt

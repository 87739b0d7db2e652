# layout/slice.tcl - the differencing slice `slice` (xschem/cells.tcl). WORK IN PROGRESS:
# so far the follower block only (xfa xfb followers, xia xib sources, xpa xpb precharge), all
# pmos with b = vdd in one shared n-well with its n+ tap ring, and the c12 arrangement (layout/c12.tcl,
# built first) placed over it: the block routes on metal1-3 only, c12 uses metal4 and up.
# Comparator, logic, transmission gates and top switches are not placed yet: no LVS yet.
# Floor plan as in ota.tcl: S/D columns drop on metal2 to metal3 buses in a channel below the
# row, gates to buses above it. Order mirrored about the centre: xpa xia xfa | xfb xib xpb.
# Run: magic -dnull -noconsole -rcfile <kit magicrc> layout/slice.tcl [-out build/layout]
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cell [lay::init slice]

array set term {
    xfa {vss fa va} xfb {vss fb vs} xia {fa vdd vbp} xib {fb vdd vbp} xpa {fa vpre preb} xpb {fb vpre preb}
}
set row [list \
    xpa $size(pre_w_um) $size(pre_l_um) 1 \
    xia $size(src_w_um) $size(src_l_um) 1 \
    xfa $size(fol_w_um) $size(fol_l_um) $size(fol_ng) \
    xfb $size(fol_w_um) $size(fol_l_um) $size(fol_ng) \
    xib $size(src_w_um) $size(src_l_um) 1 \
    xpb $size(pre_w_um) $size(pre_l_um) 1]

# place left to right: each device's width from a trial placement (deleted again)
set gap 1.2
set x 0.0
set devs {}
set y0 0.0
foreach {inst w l nf} $row {
    set p [list w $w l $l nf $nf topc 1 botc 0]
    set t [lay::dev ${inst}_t sg13_hv_pmos 0 0 $p]
    lassign [dict get $t bbox] b0 - b1 -
    select cell ${inst}_t; delete; select clear
    set x [expr {$x - $b0}]
    set info [lay::dev $inst sg13_hv_pmos $x $y0 $p]
    lappend devs $info
    set x [expr {$x + $b1 + $gap}]
}
set xend [expr {$x - $gap}]
set top -1e9; set bot 1e9
foreach info $devs {
    set top [expr {max($top,[lindex [dict get $info bbox] 3])}]
    set bot [expr {min($bot,[lindex [dict get $info bbox] 1])}]
}

# n-well ring (vdd) around the row; buses: S/D below the ring's bottom side, gates above its top
set nw_x0 -1.6; set nw_x1 [expr {$xend + 1.6}]
set nw_y0 [expr {$bot - 1.3}]; set nw_y1 [expr {$top + 1.1}]
set pitch 1.0
set k 0
foreach n {vdd vpre fa fb vss} { set ybus($n) [expr {$nw_y0 - 1.6 - $k*$pitch}]; incr k }
set k 0
foreach n {va vs vbp preb} { set ybus($n) [expr {$nw_y1 + 1.6 + $k*$pitch}]; incr k }
foreach info $devs {
    lassign $term([dict get $info inst]) nd ns ng
    foreach c [dict get $info cols] {
        lassign $c cx cy0 cy1 t
        lay::drop [expr {$t eq "D" ? $nd : $ns}] $cx $cy0
    }
    foreach gr [dict get $info gates] {
        lassign $gr gx0 gy0 gx1 gy1
        lay::drop $ng [expr {($gx0+$gx1)/2.0}] [expr {($gy0+$gy1)/2.0}]
    }
}
lay::nwring $nw_x0 $nw_y0 $nw_x1 $nw_y1
# vdd bus up to the ring's bottom side (metal1), left of the row inside the ring
set xvd [expr {$nw_x0 + 1.0}]
lay::stack 1 3 $xvd $ybus(vdd); lay::touch vdd $xvd
lay::rect metal1 [expr {$xvd-0.22}] $ybus(vdd) [expr {$xvd+0.22}] [expr {$nw_y0 + 0.08}]
set edge_l [expr {$nw_x0 - 1.5}]; set edge_r [expr {$nw_x1 + 1.5}]
foreach n [array names busx] {
    lay::hwire metal3 $ybus($n) $edge_l $edge_r 0.4
}
foreach n [array names ybus] {
    lay::pin $n metal3 $edge_l [expr {$ybus($n)-0.2}] [expr {$edge_l+0.6}] [expr {$ybus($n)+0.2}]
}

# C1/C2 over the block: the c12 cell (its own generator), centred on the row
set c12 [file join $lay::out c12.mag]
if {![file exists $c12]} { error "slice.tcl: build c12 first (layout/c12.tcl)" }
box [lay::fmt [expr {$xend/2.0}]]um [lay::fmt [expr {($nw_y0+$nw_y1)/2.0}]]um [lay::fmt [expr {$xend/2.0}]]um [lay::fmt [expr {($nw_y0+$nw_y1)/2.0}]]um
addpath $lay::out
getcell c12 child 0 0
identify xc12
lay::finish
quit -noprompt

# layout/c12.tcl - C1/C2 of the `slice` cell as a common-centroid pair with dummies: pins t1 b1 t2 b2 vss.
# C1 and C2 are two unit caps each, since cap_cmim ignores m=; every number of the arrangement
# (unit side, gaps, dummy strip width) is a size of sizing/sizes.tcl (c12_unit_um, c12_gap_um,
# c12_gapv_um, c12_dummy_w_um), and cell c12 of xschem/cells.tcl (the LVS reference) uses the same.
# One row A B B A (A = C1 top t1 / bottom b1, B = C2 t2/b2): the centroids coincide, a linear
# gradient along the row cancels. One layer (TopMetal2) carries both top-plate nets, so the
# 2-D cross-quad (whose diagonals cross) is not used.
# Every MiM sees the same neighbour gap (g) left/right; a ring of dummy caps (strips dw wide,
# both plates vss) gives the outer units the same surroundings as the inner ones.
# Bottom plates: via4 tabs into the gaps above (B) and below (A) the row, joined on metal4;
# b1 (below) and b2 (above) run from the left edge to the rightmost unit, mirror images about
# the row's centre line, and both pins sit on the left edge (the slice routes them alike).
# Tops: TopVia2 pads at the unit centres; t1 leaves upwards, t2 downwards, two stubs each.
# Dummy tops: TopMetal2 along the left and right strips, one stack down to the metal5 ring.
# Run: magic -dnull -noconsole -rcfile <kit magicrc> layout/c12.tcl [-out build/layout]
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cell [lay::init c12]

set u  $size(c12_unit_um)      ;# unit cap side
set g  $size(c12_gap_um)       ;# MiM to MiM, every neighbour
set gv $size(c12_gapv_um)      ;# row to the top/bottom dummies (bottom-plate via4 rows)
set dw $size(c12_dummy_w_um)   ;# dummy strip width
set yv [expr {$u/2.0 + 1.2}]   ;# bottom-plate via4 rows (+: B, -: A)
set p  [expr {$u + $g}]
set hx [expr {1.5*$p + $u/2.0}]   ;# half extent of the row's MiMs
set hy [expr {$u/2.0}]

# --- the four units
set order {xc1a A xc2a B xc2b B xc1b A}
set k 0
set units {}
foreach {inst who} $order {
    set x [expr {($k - 1.5)*$p}]
    set info [lay::dev $inst cap_cmim $x 0 [list w $u l $u]]
    lay::captop $info
    lappend units [list $inst $who $x]
    set ux($inst) $x
    # bottom plate tab and via4: A below the row, B above
    set s [expr {$who eq "A" ? -1 : 1}]
    lay::rect metal5 [expr {$x-0.4}] [expr {$s*($hy+0.5)}] [expr {$x+0.4}] [expr {$s*$yv}]
    lay::via 4 $x [expr {$s*$yv}]
    incr k
}

# --- dummies: left/right strips beside the row, top/bottom strips in two halves each (MiM <= 30 um)
set xl [expr {-($hx + $g + $dw/2.0)}]; set xr [expr {-$xl}]
set yt [expr {$hy + $gv + $dw/2.0}]
set half [expr {$hx + $g + $dw - $g/2.0}]        ;# width of a half strip = 2u + 2g + dw (cells.tcl c12)
set xh [expr {($g/2.0 + $hx + $g + $dw)/2.0}]    ;# its centre
set dums [list xdl $xl 0 $dw $u  xdr $xr 0 $dw $u \
              xdtl -$xh $yt $half $dw  xdtr $xh $yt $half $dw \
              xdbl -$xh -$yt $half $dw  xdbr $xh -$yt $half $dw]
foreach {inst x y w l} $dums {
    lay::dev $inst cap_cmim $x $y [list w $w l $l]
}
# one metal5 ring: fill the corners and the middle gaps of the half strips
set e [expr {$dw/2.0 + 0.6}]
foreach sx {-1 1} {
    set x [expr {$sx*$xl}]
    lay::rect metal5 [expr {$x-$e}] [expr {-$yt}] [expr {$x+$e}] $yt
}
foreach sy {-1 1} {
    lay::rect metal5 -1.0 [expr {$sy*$yt - $e}] 1.0 [expr {$sy*$yt + $e}]
}
# dummy tops: TopVia2 on each strip, TopMetal2 down the left and right strips
foreach sx {-1 1} {
    set x [expr {$sx*$xl}]
    foreach y [list -$yt 0 $yt] { lay::tv2 $x $y }
    lay::vwire metal7 $x -$yt $yt 2.0
}
# stacks from TopMetal2 to the metal5 ring outside the left and right strips (as in store.tcl:
# TopMetal1 pad 1.9 um from the MiM); the t1/t2 joins split the TopMetal2 tie in two halves
set xs [expr {$xl - $dw/2.0 - 3.05}]
foreach sx {-1 1} {
    set x [expr {$sx*$xs}]
    lay::stack 5 7 $x 0
    lay::rect metal5 [expr {$x-$sx*0.31}] -0.31 [expr {$sx*($xl-$dw/2.0)}] 0.31
    lay::hwire metal7 0 $x [expr {$sx*$xl}] 2.0
}

# --- tops: t1 up from the A units, t2 down from the B units, joined outside the ring
set yj [expr {$yt + $dw/2.0 + 2.5}]
foreach {who s net} {A 1 t1 B -1 t2} {
    set xs_ {}
    foreach un $units { lassign $un inst w x; if {$w eq $who} { lappend xs_ $x } }
    foreach x $xs_ { lay::vwire metal7 $x 0 [expr {$s*$yj}] 2.0 }
    lay::hwire metal7 [expr {$s*$yj}] [lindex $xs_ 0] [lindex $xs_ end] 2.0
}

# --- edges, bottom-plate buses (metal4 under the ring) and pins
set edge_l [expr {$xs - 1.15}]
lay::hwire metal4 -$yv $edge_l $ux(xc1b) 0.4
lay::hwire metal4  $yv $edge_l $ux(xc1b) 0.4
lay::pin b1 metal4 $edge_l [expr {-$yv-0.2}] [expr {$edge_l+0.6}] [expr {-$yv+0.2}]
lay::pin b2 metal4 $edge_l [expr {$yv-0.2}] [expr {$edge_l+0.6}] [expr {$yv+0.2}]
lay::pin t1 metal7 -1.0 [expr {$yj-1.0}] 1.0 [expr {$yj+1.0}]
lay::pin t2 metal7 -1.0 [expr {-$yj-1.0}] 1.0 [expr {-$yj+1.0}]
lay::pin vss metal7 [expr {$xs-1.0}] -1.0 [expr {$xs+1.0}] 1.0

# caps flattened into the cell (lay::flatten_inst: Magic's MIM.e sees metal6 only within a cell)
foreach un $units { lay::flatten_inst [lindex $un 0] }
foreach {inst x y w l} $dums { lay::flatten_inst $inst }

puts [format "c12: unit side %.2f um, 2 units %.2f um2 vs C1 %.2f um2" $u [expr {2*$u*$u}] [expr {$size(c12_side_um)**2}]]
lay::finish
quit -noprompt

# Layout packing (sizing/packing.tcl): the device outline sum and the packing ratios
# must follow the model and the bounding box.
package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
set ::env(PDK) ihp-sg13g2
source $root/sizing/packing.tcl
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] packing_test_[pid]]
file mkdir $tmp
# the fp_* values of sizing/devdata.tcl (2026-12-16), fixed here so the expected numbers below
# are hand arithmetic, independent of a re-measurement
array set packing::dev {fp_n_x0 0.68 fp_n_px 0.38 fp_n_hy 0.74 fp_p_x0 1.92 fp_p_px 0.38 fp_p_hy 1.24}
proc near {a b {tol 1e-9}} { expr {abs($a - $b) <= $tol*max(1.0, abs($b))} }
# hand-made cells dict (cells_db format): one nmos W 2 L 0.45; a parent with two of them and a cap
set tiny [dict create \
    tiny [dict create pins {a io} insts {{x1 nmos {d a g a s a b a} {w 2 l 0.45}}}] \
    top  [dict create pins {a io} insts {{y1 tiny {a a} {}} {y2 tiny {a a} {}} {c1 cap {top a bot a} {w 3 l 4}}}]]

test outline-nmos {one nmos W 2 L 0.45: nf 1, (0.45 + 0.68) x (2 + 0.74) = 1.13 x 2.74 = 3.0962 um2} -body {
    set s [packing::cellsum $tiny tiny]
    list [near [dict get $s outline] 3.0962] [dict get $s n_mos] [dict get $s mim] [dict get $s n_cap]
} -result {1 1 0.0 0}
test outline-fingers {nf = ceil(W/10) without ng, the instance's ng with it} -body {
    # W 25 L 1: nf 3, (3 + 0.68 + 2*0.38) x (25/3 + 0.74) = 4.44 x 9.07333 = 40.2856
    # ng 5:     nf 5, (5 + 0.68 + 4*0.38) x (5 + 0.74)    = 7.2 x 5.74      = 41.328
    # pmos W 2 L 0.4: (0.4 + 1.92) x (2 + 1.24) = 2.32 x 3.24 = 7.5168
    list [near [packing::outline n 25 1] 40.2856 1e-6] [near [packing::outline n 25 1 5] 41.328] \
        [near [packing::outline p 2 0.4] 7.5168]
} -result {1 1 1}
test outline-recursive {subcells summed: 2 x 3.0962 = 6.1924 um2, MiM 3 x 4 = 12 um2} -body {
    set s [packing::cellsum $tiny top]
    list [near [dict get $s outline] 6.1924] [dict get $s n_mos] [near [dict get $s mim] 12.0] [dict get $s n_cap]
} -result {1 2 1 1}
test outline-unknown {an unknown instance type is an error, not zero area} -body {
    packing::cellsum [dict create bad [dict create pins {} insts {{z1 foo {} {}}}]] bad
} -returnCodes error -match glob -result {*unknown type foo*}

# end to end: the script on a one-cell description with a given bbox file
proc wr {file text} { set f [open $file w]; puts $f $text; close $f }
wr $tmp/cells.tcl "cell tiny {a io} {\n    x1 nmos {d a g a s a b a} {w 2 l 0.45}\n    c1 cap {top a bot a} {w 3 l 4}\n}"
wr $tmp/sizes.tcl "set size(none) 0"
wr $tmp/dev.tcl [join [lmap {k v} [array get packing::dev] {format "set dev(%s) %s" $k $v}] \n]
proc run {bbox out} {
    set rc [catch {exec tclsh $::root/sizing/packing.tcl -bbox $bbox -cells tiny -cellsfile $::tmp/cells.tcl \
        -sizes $::tmp/sizes.tcl -dev $::tmp/dev.tcl -out $out -quiet} msg]
    if {$rc} { return [list $rc $msg] }
    unset -nocomplain ::pack
    uplevel #0 [list source $out]
    list $rc $::pack(tiny,packing_dev) $::pack(tiny,packing_mim) $::pack(tiny,bbox_um2) $::pack(tiny,um2_per_mos)
}
test packing-bbox {10 x 10 um box: packing_dev 3.0962/100, packing_mim 12/100} -body {
    wr $tmp/bb1.txt "tiny -5 -5 5 5"
    lassign [run $tmp/bb1.txt $tmp/p1.tcl] rc pd pm a u
    list $rc [near $pd 0.03096 1e-3] [near $pm 0.12] $a $u
} -result {0 1 1 100 100}
test packing-planted {a planted bbox twice as wide halves both packings} -body {
    wr $tmp/bb1.txt "tiny -5 -5 5 5"
    wr $tmp/bb2.txt "tiny -5 -5 15 5"
    lassign [run $tmp/bb1.txt $tmp/p1.tcl] - pd1 pm1
    lassign [run $tmp/bb2.txt $tmp/p2.tcl] - pd2 pm2
    list [near [expr {$pd1/$pd2}] 2.0 1e-3] [near [expr {$pm1/$pm2}] 2.0 1e-3]
} -result {1 1}
test packing-nobox {a cell missing from the bbox file fails the run} -body {
    wr $tmp/bb3.txt "other 0 0 1 1"
    lassign [run $tmp/bb3.txt $tmp/p3.tcl] rc msg
    list $rc [string match "*no bounding box for tiny*" $msg]
} -result {1 1}

# device rows from planted .mag files (units 0.005 um): a kit nmos subcell W 2 L 0.45 whose own
# box is its fp outline 1.13 x 2.74 um; the parent places two of them in one row (the second's
# left edge at x2), a p+ tap ring 0.3 um wide 1 um around the row, and a metal3 bus (via2 on it)
# at y 4 across the ring's width
proc u {v} { expr {round($v*200)} }
proc planted {dir x2} {
    file mkdir $dir
    wr $dir/sg13_hv_nmos_T1.mag [join {
        "magic" "tech ihp-sg13g2" "magscale 1 2" "<< hvndiff >>" "rect -113 -274 113 274"
        "<< properties >>" "string gencell sg13_hv_nmos"
        "string parameters w 2.000 l 0.45 m 1 nf 1 topc 0 botc 1" "<< end >>"} \n]
    set xr [expr {$x2 + 1.13}]
    set l [list magic "tech ihp-sg13g2" "magscale 1 2" "<< hvpsubdiff >>"]
    foreach r [list [list -1.3 -2.67 -1.0 2.67] [list [expr {$xr+1.0}] -2.67 [expr {$xr+1.3}] 2.67] \
                    [list -1.3 -2.67 [expr {$xr+1.3}] -2.37] [list -1.3 2.37 [expr {$xr+1.3}] 2.67]] {
        lappend l "rect [join [lmap v $r {u $v}]]"
    }
    lappend l "<< metal3 >>" "rect [u -1.3] [u 3.78] [u [expr {$xr+1.3}]] [u 4.22]" "<< via2 >>" "rect [u 0.85] [u 3.85] [u 1.15] [u 4.15]"
    foreach {id x} [list d1 0.565 d2 [expr {$x2 + 0.565}]] {
        lappend l "use sg13_hv_nmos_T1  $id" "timestamp 1" "transform 1 0 [u $x] 0 1 0" "box -113 -274 113 274"
    }
    lappend l "<< end >>"
    wr $dir/tiny.mag [join $l \n]
}
test rows-ring {two abutting 1.13 x 2.74 devices: row packing 1; grown to the ring (4.86 x 5.34):
    6.1924/25.9524; box 4.86 x 6.89, channel = box - ring row, one track} -body {
    planted $tmp/m1 1.13
    set d [packing::rowmeasure $tmp/m1 tiny]
    set r [lindex [dict get $d rows] 0]
    set s [dict get $d summary]
    list [dict get $s n_rows] [dict get $r n] [near [dict get $r outline_um2] 6.1924] [near [dict get $r pack] 1.0 1e-6] \
        [dict get $r sides] [near [dict get $r ring_um2] 25.9524 1e-6] [near [dict get $r pack_ring] [expr {6.1924/25.9524}] 1e-6] \
        [near [dict get $s chan_share] [expr {(33.4854-25.9524)/33.4854}] 1e-6] [dict get $s n_chan_tracks] \
        [near [dict get $s track_cost] [expr {(33.4854-25.9524)/4.86}] 1e-6] [near [dict get $r um_per_wum] [expr {2.26/4.0}] 1e-6]
} -result {1 2 1 1 lbrt 1 1 1 1 1 1}
test rows-planted {a planted row twice as long (second device moved 1.13 um right, ring with it)
    halves the row packing in packing_data.tcl; a gap above rowgap splits the row} -body {
    wr $tmp/bb1.txt "tiny -5 -5 5 5"
    planted $tmp/m2 1.13
    planted $tmp/m3 3.39
    planted $tmp/m4 8.0
    set v {}
    foreach m {m2 m3 m4} {
        set rc [catch {exec tclsh $::root/sizing/packing.tcl -bbox $tmp/bb1.txt -cells tiny -cellsfile $tmp/cells.tcl \
            -sizes $tmp/sizes.tcl -dev $tmp/dev.tcl -out $tmp/r$m.tcl -quiet -rowcells tiny -mag $tmp/$m} msg]
        if {$rc} { return $msg }
        unset -nocomplain ::pack
        source $tmp/r$m.tcl
        lappend v $::pack(tiny,n_rows) $::pack(tiny,row1_pack) $::pack(tiny,rowpack_mean)
    }
    lassign $v n2 p2 m2 n3 p3 m3 n4 p4 m4
    list $n2 $n3 $n4 [near [expr {$p2/$p3}] 2.0 1e-3] [near $m3 $p3] [near $p4 1.0 1e-3]
} -result {1 1 2 1 1 1}
file delete -force $tmp
cleanupTests

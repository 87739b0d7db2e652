# Layout packing of the cells already drawn (issue 15): how much of a cell's GDS bounding box
# its device outlines and its MiM caps fill. A later floor plan of a new element multiplies
# its device outline sum (and MiM area) by these measured factors instead of assuming 100 %.
#   tclsh sizing/packing.tcl ?-bbox FILE? ?-gds build/layout? ?-cells "store ota ..."?
#         ?-out sizing/packing_data.tcl? ?-cellsfile xschem/cells.tcl? ?-sizes sizing/sizes.tcl?
#         ?-dev sizing/devdata.tcl? ?-quiet?
#         ?-mag build/layout? ?-rowcells "store ota slice wta"? ?-rowgap 6? ?-ringmax 7? ?-trackmin 3?
# Bounding boxes: from -bbox (lines "cell x0 y0 x1 y1", um, as lef/gds_bbox.py writes them) or,
# without it, by running lef/gds_bbox.py in KLayout on -gds/<cell>.gds.
# Device outline: sizing/hand.tcl's `fp` model WITHOUT its 1 um gap: the kit generator's
# outline (nf*L + x0 + (nf-1)*px) x (W/nf + hy), devdata fp_n_* / fp_p_*, nf = the instance's
# ng or ceil(W/10). MiM: w*l of every cap instance (dummies included, no enclosure factor).
# Subcells are summed recursively, as hand.tcl's cellarea does.
# Device rows (cells of -rowcells that are among -cells; from the .mag files of -mag, no
# KLayout): the kit device subcells with their own bboxes grouped by row, each row bare and grown
# to its tap/guard ring; row packing = fp outlines of the drawn devices (their W, L, nf) / row
# area; routing channel = box minus rows with rings minus caps; metal3 tracks. Keys
# pack(<cell>,row<N>_<key>) and per cell rowpack_mean, chan_share, track_cost, ... (see rowkeys,
# rowsum below).
# Writes -out (set pack(<cell>,<key>) value ;# comment) and prints markdown tables.
namespace eval packing {
    variable dev
    variable keys {
        bbox_w_um      um    "GDS bounding box width"
        bbox_h_um      um    "GDS bounding box height"
        bbox_um2       um2   "GDS bounding box area"
        outline_um2    um2   "sum of device outlines (fp model without the 1 um gap)"
        mim_um2        um2   "sum of MiM w*l (dummies included)"
        n_mos          count "MOS devices"
        n_cap          count "MiM cap instances"
        packing_dev    ratio "outline_um2 / bbox_um2"
        packing_mim    ratio "mim_um2 / bbox_um2"
        um2_per_mos    um2   "bbox_um2 / n_mos"
    }
}
# devdata (fp_* keys) into packing::dev
proc packing::load_dev {file} {
    variable dev
    array unset dev
    namespace eval ::packing [list source $file]
    foreach k {fp_n_x0 fp_n_px fp_n_hy fp_p_x0 fp_p_px fp_p_hy} {
        if {![info exists dev($k)]} { error "packing: $file has no dev($k)" }
    }
}
# generator outline of one MOS (um2): x = n or p, W total width, L, ng fingers ("" = ceil(W/10))
proc packing::outline {x W L {ng ""}} {
    variable dev
    if {$ng eq ""} { set ng [expr {max(1, int(ceil($W/10.0 - 1e-9)))}] }
    set nf [expr {int($ng)}]
    set bw [expr {$nf*$L + $dev(fp_${x}_x0) + ($nf-1)*$dev(fp_${x}_px)}]
    expr {$bw*($W/double($nf) + $dev(fp_${x}_hy))}
}
# sums over cell c of the cells dict (cells_db format), subcells recursively:
# dict outline mim n_mos n_cap
proc packing::cellsum {cells c} {
    if {![dict exists $cells $c]} { error "packing: no cell $c" }
    set s [dict create outline 0.0 mim 0.0 n_mos 0 n_cap 0]
    foreach i [dict get $cells $c insts] {
        lassign $i iname type - p
        switch $type {
            nmos - pmos {
                set ng [expr {[dict exists $p ng] ? [dict get $p ng] : ""}]
                dict set s outline [expr {[dict get $s outline] + [outline [string index $type 0] [dict get $p w] [dict get $p l] $ng]}]
                dict incr s n_mos
            }
            cap {
                dict set s mim [expr {[dict get $s mim] + [dict get $p w]*[dict get $p l]}]
                dict incr s n_cap
            }
            default {
                if {![dict exists $cells $type]} { error "packing: cell $c, $iname: unknown type $type" }
                set sub [cellsum $cells $type]
                foreach k {outline mim} { dict set s $k [expr {[dict get $s $k] + [dict get $sub $k]}] }
                foreach k {n_mos n_cap} { dict incr s $k [dict get $sub $k] }
            }
        }
    }
    return $s
}
# bbox file (cell x0 y0 x1 y1 per line) -> dict cell {w h}
proc packing::read_bbox {file} {
    set bb [dict create]
    set f [open $file]
    while {[gets $f line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 5} { error "packing: $file: bad line: $line" }
        lassign $line c x0 y0 x1 y1
        set w [expr {$x1 - $x0}]; set h [expr {$y1 - $y0}]
        if {$w <= 0 || $h <= 0} { error "packing: $file: empty box for $c" }
        dict set bb $c [list $w $h]
    }
    close $f
    return $bb
}
# run lef/gds_bbox.py in KLayout on DIR/<cell>.gds
proc packing::gds_bbox {root gdsdir cells} {
    foreach c $cells {
        if {![file exists [file join $gdsdir $c.gds]]} { error "packing: no [file join $gdsdir $c.gds] (make layout)" }
    }
    set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] packing_bbox_[pid].txt]
    exec klayout -zz -rd dir=$gdsdir -rd cells=[join $cells] -rd out=$tmp -r [file join $root lef gds_bbox.py] 2>@1
    set bb [read_bbox $tmp]
    file delete $tmp
    return $bb
}
# one cell's figures: dict of packing::keys
proc packing::row {cells c bb} {
    if {![dict exists $bb $c]} { error "packing: no bounding box for $c" }
    lassign [dict get $bb $c] w h
    set s [cellsum $cells $c]
    set a [expr {$w*$h}]
    set r [dict create bbox_w_um $w bbox_h_um $h bbox_um2 $a \
        outline_um2 [dict get $s outline] mim_um2 [dict get $s mim] \
        n_mos [dict get $s n_mos] n_cap [dict get $s n_cap] \
        packing_dev [expr {[dict get $s outline]/$a}] packing_mim [expr {[dict get $s mim]/$a}]]
    dict set r um2_per_mos [expr {[dict get $s n_mos] ? $a/[dict get $s n_mos] : "-"}]
    return $r
}
proc packing::fmt {v} {
    if {![string is double -strict $v]} { return $v }
    if {$v == int($v) && abs($v) < 1e9} { return [expr {int($v)}] }
    format %.4g $v
}
proc packing::write_data {file rows src} {
    variable keys
    set o [open $file w]
    puts $o "# packing_data.tcl - GENERATED by sizing/packing.tcl on [clock format [clock seconds] -format {%Y-%m-%d %H:%M}], do not edit."
    puts $o "# Layout packing of the drawn cells: GDS bbox ($src) against the device outlines of"
    puts $o "# xschem/cells.tcl (hand.tcl fp model without the 1 um gap) and the MiM w*l."
    dict for {c r} $rows {
        foreach {k u why} $keys {
            puts $o [format "set pack(%s,%s) %s ;# %s, %s" $c $k [fmt [dict get $r $k]] $u $why]
        }
    }
    close $o
}
proc packing::table {rows} {
    set l [list "| cell | bbox um2 | outlines um2 | MIM um2 | MOS | caps | packing_dev | packing_mim | um2/MOS |" \
        "|---|---|---|---|---|---|---|---|---|"]
    dict for {c r} $rows {
        set v {}
        foreach k {bbox_um2 outline_um2 mim_um2 n_mos n_cap} { lappend v [format %.0f [dict get $r $k]] }
        foreach k {packing_dev packing_mim} { lappend v [format %.3f [dict get $r $k]] }
        set u [dict get $r um2_per_mos]
        lappend v [expr {$u eq "-" ? "-" : [format %.0f $u]}]
        lappend l "| $c | [join $v { | }] |"
    }
    join $l \n
}

# ---------------- device rows (from Magic's .mag placements) ----------------
# The rows of a drawn cell: its kit device subcells (gencell sg13_*mos) with their own bboxes
# (the `box` of each `use`, through the placement transforms), grouped by row: devices whose
# y extents overlap (chained) form a band, a band is split where the x gap between devices
# exceeds rowgap. Per row: the bare device bbox, and the bbox grown on each side to the outer
# edge of the tap/guard ring facing it (tap diffusion, and the n-well edge round it) when that
# ring lies within ringmax of the row with no other row or cap between. Caps: subcells with
# MiM and no devices (c12) and clusters of MiM paint (grown to their metal5 plate).
# Tracks: metal3 runs >= trackmin long through the centres of via2/via3 cuts.
namespace eval packing {
    variable magcache
    array set magcache {}
    variable taplayers {hvpsubdiff hvnsubdiff hvpsubdiffcont hvnsubdiffcont psubdiff nsubdiff psubdiffcont nsubdiffcont}
    variable rowkeys {
        n        count "devices in the row"
        type     -     "n, p or np: device kinds"
        W_um     um    "sum of the devices' W"
        w_um     um    "row length (device bbox)"
        h_um     um    "row height (device bbox)"
        um2      um2   "row area: bbox of the device subcells"
        devbox_um2 um2 "sum of the device subcells' own bboxes"
        outline_um2 um2 "sum of the devices' fp outlines (drawn W, L, nf; no 1 um gap)"
        pack     ratio "outline_um2 / um2"
        sides    -     "ring sides found (l b r t) within ringmax"
        ring_w_um um   "row length with its ring"
        ring_h_um um   "row height with its ring"
        ring_um2 um2   "row area with its ring (bbox grown to the ring's outer edge)"
        pack_ring ratio "outline_um2 / ring_um2"
        um_per_dev um  "w_um / n: row length per device"
        um_per_wum ratio "w_um / W_um: row length per um of W"
        ring_um_per_dev um "ring_w_um / n"
        gap_um   um    "mean x gap between neighbouring device bboxes (negative: overlap)"
    }
    variable rowsum {
        mag_w_um      um    ".mag bounding box width (paint and subcells)"
        mag_h_um      um    ".mag bounding box height"
        n_rows        count "device rows"
        n_dev         count "device subcells in rows"
        dev_outline_um2 um2 "sum of fp outlines of the drawn devices (drawn fingers: may differ from outline_um2)"
        rows_um2      um2   "sum of bare row areas"
        rows_ring_um2 um2   "area of the union of the rows with their rings"
        caps_um2      um2   "area of the cap blocks (c12 subcell, MiM + metal5 plate)"
        rowpack_mean  ratio "mean over rows of row packing (bare rows)"
        rowpack_ring_mean ratio "mean over rows of row packing (rows with their rings)"
        rowpack_all   ratio "dev_outline_um2 / rows_um2"
        rowpack_ring_all ratio "dev_outline_um2 / rows_ring_um2"
        chan_um2      um2   "box minus rows with rings minus caps (union)"
        chan_share    ratio "chan_um2 / box area"
        chan_share_bare ratio "(box minus bare rows minus caps) / box area"
        n_tracks      count "metal3 tracks (runs >= trackmin through via2/via3 centres)"
        n_chan_tracks count "tracks outside the rows with rings and the caps"
        track_pitch_um um   "median spacing of neighbouring channel tracks"
        track_cost    um2   "chan_um2 / (n_chan_tracks * mag_w_um): um2 per track per um of cell width"
    }
}
# parse a .mag: dict rects {layer {{x0 y0 x1 y1} ...}} uses {{child id path T box} ...}
# gencell, params; all in um (T = a b c d e f: x' = a x + b y + c, y' = d x + e y + f)
proc packing::read_mag {file} {
    variable magcache
    if {[info exists magcache($file)]} { return $magcache($file) }
    if {![file exists $file]} { error "packing: no $file" }
    set f [open $file]; set text [read $f]; close $f
    set sc 0.01; set layer ""; set rects [dict create]; set uses {}; set gen ""; set par {}
    set cur ""
    foreach l [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $l - a b]} { set sc [expr {0.01*$a/$b}]; continue }
        if {[regexp {^<< (\S+) >>} $l - layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l - x0 y0 x1 y1]} {
            if {$layer ne "checkpaint"} {
                dict lappend rects $layer [list [expr {$x0*$sc}] [expr {$y0*$sc}] [expr {$x1*$sc}] [expr {$y1*$sc}]]
            }
            continue
        }
        if {[regexp {^use\s+(\S+)\s+(\S+)(?:\s+(\S+))?} $l - ch id pth]} {
            if {$cur ne ""} { lappend uses $cur }
            set cur [dict create child $ch id $id path $pth T {1 0 0 0 1 0} box {0 0 0 0}]
            continue
        }
        if {[regexp {^array } $l]} { error "packing: $file: arrayed use (not handled)" }
        if {$cur ne "" && [regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l - a b c d e g]} {
            dict set cur T [list $a $b [expr {$c*$sc}] $d $e [expr {$g*$sc}]]
            continue
        }
        if {$cur ne "" && [regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l - x0 y0 x1 y1]} {
            dict set cur box [list [expr {$x0*$sc}] [expr {$y0*$sc}] [expr {$x1*$sc}] [expr {$y1*$sc}]]
            lappend uses $cur; set cur ""
            continue
        }
        if {[regexp {^string gencell (\S+)} $l - gen]} continue
        if {[regexp {^string parameters (.*)$} $l - par]} continue
    }
    if {$cur ne ""} { lappend uses $cur }
    set magcache($file) [dict create rects $rects uses $uses gencell $gen params $par]
}
# transforms: T1 after T2; a rect through T
proc packing::tcompose {T1 T2} {
    lassign $T1 a1 b1 c1 d1 e1 f1; lassign $T2 a2 b2 c2 d2 e2 f2
    list [expr {$a1*$a2 + $b1*$d2}] [expr {$a1*$b2 + $b1*$e2}] [expr {$a1*$c2 + $b1*$f2 + $c1}] \
         [expr {$d1*$a2 + $e1*$d2}] [expr {$d1*$b2 + $e1*$e2}] [expr {$d1*$c2 + $e1*$f2 + $f1}]
}
proc packing::trect {T r} {
    lassign $T a b c d e f; lassign $r x0 y0 x1 y1
    set xa [expr {$a*$x0 + $b*$y0 + $c}]; set ya [expr {$d*$x0 + $e*$y0 + $f}]
    set xb [expr {$a*$x1 + $b*$y1 + $c}]; set yb [expr {$d*$x1 + $e*$y1 + $f}]
    list [expr {min($xa,$xb)}] [expr {min($ya,$yb)}] [expr {max($xa,$xb)}] [expr {max($ya,$yb)}]
}
proc packing::bboxof {rl} {
    set x0 1e18; set y0 1e18; set x1 -1e18; set y1 -1e18
    foreach r $rl {
        lassign $r a b c d
        set x0 [expr {min($x0,$a)}]; set y0 [expr {min($y0,$b)}]; set x1 [expr {max($x1,$c)}]; set y1 [expr {max($y1,$d)}]
    }
    list $x0 $y0 $x1 $y1
}
proc packing::magfile {dir u} {
    set d [expr {[dict get $u path] ne "" && [file isdirectory [dict get $u path]] ? [dict get $u path] : $dir}]
    file join $d [dict get $u child].mag
}
# does a cell (with its subcells) hold MOS devices / MiM paint
proc packing::holds {dir cell what} {
    set m [read_mag [file join $dir $cell.mag]]
    set g [dict get $m gencell]
    if {$what eq "mos"} {
        if {[string match sg13_*mos* $g]} { return 1 }
    } elseif {$g eq "cap_cmim" || [dict exists $m rects mimcap]} { return 1 }
    foreach u [dict get $m uses] {
        if {[holds [file dirname [magfile $dir $u]] [dict get $u child] $what]} { return 1 }
    }
    return 0
}
# flatten: dict devs {{name n|p x0 y0 x1 y1 W L nf m} ...} caps {{x0 y0 x1 y1} ...}
# paint {layer rects}: paint of the cell and of its subcells that hold devices (not the
# devices' own paint, not the cap blocks')
proc packing::flatten {dir cell {T {1 0 0 0 1 0}} {prefix ""}} {
    set m [read_mag [file join $dir $cell.mag]]
    set out [dict create devs {} caps {} paint [dict create]]
    dict for {lt rl} [dict get $m rects] {
        dict set out paint $lt [lmap r $rl { trect $T $r }]
    }
    foreach u [dict get $m uses] {
        set f [magfile $dir $u]
        set cm [read_mag $f]
        set g [dict get $cm gencell]
        set Tu [tcompose $T [dict get $u T]]
        set box [trect $Tu [dict get $u box]]
        set name $prefix[dict get $u id]
        if {[string match sg13_*mos* $g]} {
            set p [dict get $cm params]
            foreach k {w l nf} { if {![dict exists $p $k]} { error "packing: $f: no $k in its parameters" } }
            set nf [dict get $p nf]; set mm [expr {[dict exists $p m] ? [dict get $p m] : 1}]
            set x [expr {[string match *pmos* $g] ? "p" : "n"}]
            dict lappend out devs [list $name $x {*}$box [expr {[dict get $p w]*$nf}] [dict get $p l] $nf $mm]
        } elseif {$g eq "cap_cmim"} {
            dict lappend out caps $box
        } elseif {[holds [file dirname $f] [dict get $u child] mos]} {
            set sub [flatten [file dirname $f] [dict get $u child] $Tu $name/]
            foreach k {devs caps} { dict set out $k [concat [dict get $out $k] [dict get $sub $k]] }
            dict for {lt rl} [dict get $sub paint] {
                dict set out paint $lt [concat [expr {[dict exists $out paint $lt] ? [dict get $out paint $lt] : {}}] $rl]
            }
        } elseif {[holds [file dirname $f] [dict get $u child] mim]} {
            dict lappend out caps $box
        }
    }
    # MiM paint of this cell: touching rects clustered, each grown to the metal5 over it
    set mim [expr {[dict exists $m rects mimcap] ? [lmap r [dict get $m rects mimcap] { trect $T $r }] : {}}]
    set m5 [expr {[dict exists $m rects metal5] ? [lmap r [dict get $m rects metal5] { trect $T $r }] : {}}]
    foreach cl [clusters $mim] {
        set b [bboxof $cl]
        foreach r $m5 { if {[overlap $r $b]} { set b [bboxof [list $b $r]] } }
        dict lappend out caps $b
    }
    return $out
}
proc packing::overlap {a b {eps 0.0}} {
    expr {[lindex $a 0] < [lindex $b 2]+$eps && [lindex $b 0] < [lindex $a 2]+$eps &&
          [lindex $a 1] < [lindex $b 3]+$eps && [lindex $b 1] < [lindex $a 3]+$eps}
}
# touching rects into clusters
proc packing::clusters {rl} {
    set n [llength $rl]
    for {set i 0} {$i < $n} {incr i} { set par($i) $i }
    proc ::packing::_find {i} { upvar 1 par par; while {$par($i) != $i} { set i $par($i) }; return $i }
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            if {[overlap [lindex $rl $i] [lindex $rl $j] 1e-6]} { set par([_find $i]) [_find $j] }
        }
    }
    set cl [dict create]
    for {set i 0} {$i < $n} {incr i} { dict lappend cl [_find $i] [lindex $rl $i] }
    dict values $cl
}
# group devices into rows: y bands (overlapping y extents, chained), split at x gaps > rowgap
proc packing::group_rows {devs rowgap} {
    set bands {}
    foreach d [lsort -real -index 3 $devs] {
        lassign $d - - x0 y0 x1 y1
        if {[llength $bands] && $y0 < [lindex $bands end 0] - 1e-6} {
            set b [lindex $bands end]
            lset bands end [list [expr {max([lindex $b 0], $y1)}] [concat [lindex $b 1] [list $d]]]
        } else {
            lappend bands [list $y1 [list $d]]
        }
    }
    set rows {}
    foreach b $bands {
        set cur {}; set xe -1e18
        foreach d [lsort -real -index 2 [lindex $b 1]] {
            if {[llength $cur] && [lindex $d 2] - $xe > $rowgap} { lappend rows $cur; set cur {} }
            lappend cur $d
            set xe [expr {max($xe, [lindex $d 4])}]
        }
        if {[llength $cur]} { lappend rows $cur }
    }
    # bands bottom to top (lowest device bottom first), rows of a band left to right
    return $rows
}
# the row bbox B grown to the rings facing it: returns {rect sides}
# side l/r/b/t: the nearest tap rect beyond that side (overlapping the row's span across),
# within ringmax, nothing of `blockers` in between; outer edge: the furthest tap rect of that
# ring side (within 1.5 um of the nearest one's inner edge) and an n-well edge round it
proc packing::ring_grow {B taps wells blockers ringmax} {
    lassign $B bx0 by0 bx1 by1
    set G $B; set sides ""
    # axis: for l/r the side runs along y; coordinate index of the inner/outer edge
    foreach {s inner outer sgn} {l 2 0 -1 b 3 1 -1 r 0 2 1 t 1 3 1} {
        set edge [lindex $B $outer]
        # span across: for l/r the y span, for b/t the x span
        if {$s in {l r}} { set a0 $by0; set a1 $by1; set i0 1; set i1 3 } else { set a0 $bx0; set a1 $bx1; set i0 0; set i1 2 }
        set best ""; set bd 1e18
        foreach r $taps {
            if {[lindex $r $i0] >= $a1 || [lindex $r $i1] <= $a0} continue
            # distance from the row's side to the rect's inner edge (beyond the side only)
            set d [expr {$sgn < 0 ? $edge - [lindex $r $inner] : [lindex $r $inner] - $edge}]
            if {$d < -1e-6 || $d > $ringmax} continue
            if {$d < $bd} { set bd $d; set best $r }
        }
        if {$best eq ""} continue
        set in [lindex $best $inner]
        # the gap between the row's side and the ring: nothing else may sit in it
        if {$s eq "l"} { set gap [list $in $by0 $bx0 $by1] } elseif {$s eq "r"} { set gap [list $bx1 $by0 $in $by1] } \
        elseif {$s eq "b"} { set gap [list $bx0 $in $bx1 $by0] } else { set gap [list $bx0 $by1 $bx1 $in] }
        set blocked 0
        foreach o $blockers { if {[overlap $o $gap -1e-6]} { set blocked 1; break } }
        if {$blocked} continue
        # outward coordinate o(v) = sgn*v: taps of the same ring side (inner edge at or beyond
        # the nearest one's, within 1.5 um), wells reaching over it (outer edge within 1.5 um)
        set inp [expr {$sgn*$in}]; set outp $inp
        foreach r $taps {
            if {[lindex $r $i0] >= $a1 || [lindex $r $i1] <= $a0} continue
            set ri [expr {$sgn*[lindex $r $inner]}]; set ro [expr {$sgn*[lindex $r $outer]}]
            if {$ri >= $inp - 1e-6 && $ri <= $inp + 1.5} { set outp [expr {max($outp, $ro)}] }
        }
        set tapout $outp
        foreach r $wells {
            if {[lindex $r $i0] >= $a1 || [lindex $r $i1] <= $a0} continue
            set ri [expr {$sgn*[lindex $r $inner]}]; set ro [expr {$sgn*[lindex $r $outer]}]
            if {$ri < $inp && $ro >= $tapout - 1e-6 && $ro <= $tapout + 1.5} { set outp [expr {max($outp, $ro)}] }
        }
        set out [expr {$sgn*$outp}]
        lset G $outer $out
        append sides $s
    }
    list $G $sides
}
# area of a union of rects, clipped to clip
proc packing::union_area {rl clip} {
    lassign $clip cx0 cy0 cx1 cy1
    set rs {}
    foreach r $rl {
        lassign $r a b c d
        set a [expr {max($a,$cx0)}]; set b [expr {max($b,$cy0)}]; set c [expr {min($c,$cx1)}]; set d [expr {min($d,$cy1)}]
        if {$c > $a && $d > $b} { lappend rs [list $a $b $c $d] }
    }
    set xs [lsort -real -unique [concat {*}[lmap r $rs { list [lindex $r 0] [lindex $r 2] }]]]
    set area 0.0
    for {set i 0} {$i < [llength $xs]-1} {incr i} {
        set xa [lindex $xs $i]; set xb [lindex $xs [expr {$i+1}]]
        set iv {}
        foreach r $rs { if {[lindex $r 0] <= $xa && [lindex $r 2] >= $xb} { lappend iv [list [lindex $r 1] [lindex $r 3]] } }
        set len 0.0; set ce -1e18
        foreach v [lsort -real -index 0 $iv] {
            lassign $v p q
            if {$q <= $ce} continue
            set len [expr {$len + $q - max($p,$ce)}]; set ce $q
        }
        set area [expr {$area + $len*($xb-$xa)}]
    }
    return $area
}
# metal3 tracks: y of via2/via3 cut centres; a track where the metal3 (with its vias) along
# that line has one run >= trackmin; returns {{y xa xb} ...}
proc packing::tracks {paint trackmin} {
    set m3 {}
    foreach lt {metal3 via2 via3} { if {[dict exists $paint $lt]} { set m3 [concat $m3 [dict get $paint $lt]] } }
    set ys {}
    foreach lt {via2 via3} {
        if {![dict exists $paint $lt]} continue
        foreach r [dict get $paint $lt] { lappend ys [expr {round(([lindex $r 1]+[lindex $r 3])/2.0*100)/100.0}] }
    }
    set out {}; set last -1e18
    foreach y [lsort -real -unique $ys] {
        if {$y - $last < 0.05} continue
        set iv {}
        foreach r $m3 { if {[lindex $r 1] < $y && [lindex $r 3] > $y} { lappend iv [list [lindex $r 0] [lindex $r 2]] } }
        set runs {}; set ca ""; set ce -1e18
        foreach v [lsort -real -index 0 $iv] {
            lassign $v p q
            if {$ca ne "" && $p <= $ce + 1e-6} { set ce [expr {max($ce,$q)}]; continue }
            if {$ca ne ""} { lappend runs [list $ca $ce] }
            set ca $p; set ce $q
        }
        if {$ca ne ""} { lappend runs [list $ca $ce] }
        set best ""
        foreach r $runs { if {[lindex $r 1]-[lindex $r 0] >= $trackmin && ($best eq "" || [lindex $r 1]-[lindex $r 0] > [lindex $best 1]-[lindex $best 0])} { set best $r } }
        if {$best ne ""} { lappend out [list $y {*}$best]; set last $y }
    }
    return $out
}
# one cell's rows: dict summary (rowsum keys) rows {dict ...} (rowkeys)
proc packing::rowmeasure {dir cell {rowgap 6.0} {ringmax 7.0} {trackmin 3.0}} {
    variable taplayers
    set fl [flatten $dir $cell]
    set devs [dict get $fl devs]
    if {![llength $devs]} { error "packing: $cell: no device subcells in [file join $dir $cell.mag]" }
    set paint [dict get $fl paint]; set caps [dict get $fl caps]
    set all [concat {*}[dict values $paint]] 
    set cb [bboxof [concat $all [lmap d $devs {lrange $d 2 5}] $caps]]
    lassign $cb cx0 cy0 cx1 cy1
    set area [expr {($cx1-$cx0)*($cy1-$cy0)}]
    set taps {}; foreach lt $taplayers { if {[dict exists $paint $lt]} { set taps [concat $taps [dict get $paint $lt]] } }
    set wells [expr {[dict exists $paint nwell] ? [dict get $paint nwell] : {}}]
    set rows [group_rows $devs $rowgap]
    set bare [lmap r $rows { bboxof [lmap d $r {lrange $d 2 5}] }]
    set out {}; set rr {}; set tot 0.0; set totr 0.0; set ps {}; set prs {}; set ndev 0
    for {set i 0} {$i < [llength $rows]} {incr i} {
        set r [lindex $rows $i]; set B [lindex $bare $i]
        set blk [concat [lreplace $bare $i $i] $caps]
        lassign [ring_grow $B $taps $wells $blk $ringmax] G sides
        lappend rr $G
        set ol 0.0; set db 0.0; set W 0.0; set kinds {}
        foreach d $r {
            lassign $d - x x0 y0 x1 y1 w l nf mm
            set ol [expr {$ol + $mm*[outline $x $w $l $nf]}]
            set db [expr {$db + ($x1-$x0)*($y1-$y0)}]
            set W [expr {$W + $mm*$w}]
            if {$x ni $kinds} { lappend kinds $x }
        }
        lassign $B a b c e; lassign $G ga gb gc ge
        set wu [expr {$c-$a}]; set hu [expr {$e-$b}]; set rw [expr {$gc-$ga}]; set rh [expr {$ge-$gb}]
        set n [llength $r]
        set gs {}; set xe ""
        foreach d [lsort -real -index 2 $r] {
            if {$xe ne ""} { lappend gs [expr {[lindex $d 2] - $xe}] }
            set xe [lindex $d 4]
        }
        set gap [expr {[llength $gs] ? [tcl::mathop::+ {*}$gs]/double([llength $gs]) : 0.0}]
        set row [dict create n $n type [join [lsort $kinds] ""] W_um $W w_um $wu h_um $hu um2 [expr {$wu*$hu}] \
            devbox_um2 $db outline_um2 $ol pack [expr {$ol/($wu*$hu)}] sides [expr {$sides eq "" ? "-" : $sides}] \
            ring_w_um $rw ring_h_um $rh ring_um2 [expr {$rw*$rh}] pack_ring [expr {$ol/($rw*$rh)}] \
            um_per_dev [expr {$wu/$n}] um_per_wum [expr {$wu/$W}] ring_um_per_dev [expr {$rw/$n}] gap_um $gap \
            bbox $B ring_bbox $G devices [lmap d $r {lindex $d 0}]]
        lappend out $row
        set tot [expr {$tot + $wu*$hu}]; lappend ps [dict get $row pack]; lappend prs [dict get $row pack_ring]
        incr ndev $n
    }
    set dol 0.0; foreach r $out { set dol [expr {$dol + [dict get $r outline_um2]}] }
    set ringu [union_area $rr $cb]
    set capu [union_area $caps $cb]
    set chan [expr {$area - [union_area [concat $rr $caps] $cb]}]
    set chanb [expr {$area - [union_area [concat $bare $caps] $cb]}]
    set tr [tracks $paint $trackmin]
    set ctr {}
    foreach t $tr {
        lassign $t y xa xb
        set p [list [expr {($xa+$xb)/2.0}] $y [expr {($xa+$xb)/2.0}] $y]
        set in 0
        foreach o [concat $rr $caps] {
            if {[lindex $o 0] <= [lindex $p 0] && [lindex $p 0] <= [lindex $o 2] && [lindex $o 1] <= $y && $y <= [lindex $o 3]} { set in 1; break }
        }
        if {!$in} { lappend ctr $y }
    }
    set sp {}
    set cy [lsort -real $ctr]
    for {set i 1} {$i < [llength $cy]} {incr i} { lappend sp [expr {[lindex $cy $i]-[lindex $cy [expr {$i-1}]]}] }
    set sp [lsort -real $sp]
    set pitch [expr {[llength $sp] ? [lindex $sp [expr {[llength $sp]/2}]] : "-"}]
    set mean [expr {[tcl::mathop::+ {*}$ps]/[llength $ps]}]
    set meanr [expr {[tcl::mathop::+ {*}$prs]/[llength $prs]}]
    set s [dict create mag_w_um [expr {$cx1-$cx0}] mag_h_um [expr {$cy1-$cy0}] n_rows [llength $out] n_dev $ndev \
        dev_outline_um2 $dol rows_um2 $tot rows_ring_um2 $ringu caps_um2 $capu \
        rowpack_mean $mean rowpack_ring_mean $meanr rowpack_all [expr {$dol/$tot}] rowpack_ring_all [expr {$dol/$ringu}] \
        chan_um2 $chan chan_share [expr {$chan/$area}] chan_share_bare [expr {$chanb/$area}] \
        n_tracks [llength $tr] n_chan_tracks [llength $ctr] track_pitch_um $pitch \
        track_cost [expr {[llength $ctr] ? $chan/([llength $ctr]*($cx1-$cx0)) : "-"}]]
    dict create summary $s rows $out
}
proc packing::write_rows {file rowdata src} {
    variable rowkeys; variable rowsum
    set o [open $file a]
    puts $o "# Device rows ($src): kit device subcells grouped by row; packing = fp outlines of the"
    puts $o "# drawn devices / row area, bare and grown to the row's tap/guard ring (sizing/packing.tcl)."
    dict for {c d} $rowdata {
        foreach {k u why} $rowsum {
            puts $o [format "set pack(%s,%s) %s ;# %s, %s" $c $k [fmt [dict get $d summary $k]] $u $why]
        }
        set i 0
        foreach r [dict get $d rows] {
            incr i
            foreach {k u why} $rowkeys {
                puts $o [format "set pack(%s,row%d_%s) %s ;# %s, %s" $c $i $k [fmt [dict get $r $k]] $u $why]
            }
        }
    }
    close $o
}
proc packing::rowtable {rowdata} {
    set l [list "| cell | row | type | devs | row um2 | ring um2 | outlines um2 | pack | pack ring | sides | um/dev | um/um W |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    dict for {c d} $rowdata {
        set i 0
        foreach r [dict get $d rows] {
            incr i
            lappend l [format "| %s | %d | %s | %d | %.1f | %.1f | %.1f | %.3f | %.3f | %s | %.2f | %.3f |" $c $i \
                [dict get $r type] [dict get $r n] [dict get $r um2] [dict get $r ring_um2] [dict get $r outline_um2] \
                [dict get $r pack] [dict get $r pack_ring] [dict get $r sides] [dict get $r um_per_dev] [dict get $r um_per_wum]]
        }
    }
    lappend l "" "| cell | box um2 | rows um2 | rows+ring um2 | caps um2 | rowpack_mean | ring mean | chan share | bare | tracks (chan) | pitch | um2/track/um |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {c d} $rowdata {
        set s [dict get $d summary]
        set v [list [format %.0f [expr {[dict get $s mag_w_um]*[dict get $s mag_h_um]}]]]
        foreach k {rows_um2 rows_ring_um2 caps_um2} { lappend v [format %.0f [dict get $s $k]] }
        foreach k {rowpack_mean rowpack_ring_mean chan_share chan_share_bare} { lappend v [format %.3f [dict get $s $k]] }
        lappend v "[dict get $s n_tracks] ([dict get $s n_chan_tracks])" [fmt [dict get $s track_pitch_um]] [fmt [dict get $s track_cost]]
        lappend l "| $c | [join $v { | }] |"
    }
    join $l \n
}
proc packing::main {argv} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    array set opt [list -bbox "" -gds [file join $root build layout] \
        -cells "store ota c12 slice wta wta_tail wta8" -out [file join $root sizing packing_data.tcl] \
        -cellsfile [file join $root xschem cells.tcl] -sizes [file join $root sizing sizes.tcl] \
        -dev [file join $root sizing devdata.tcl] -quiet 0 \
        -mag [file join $root build layout] -rowcells "store ota slice wta" -rowgap 6.0 -ringmax 7.0 -trackmin 3.0]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-quiet"} { set opt(-quiet) 1; continue }
        if {![info exists opt($a)]} { error "packing: unknown option $a" }
        set opt($a) [lindex $argv [incr i]]
    }
    uplevel #0 [list source [file join $root scripts kit.tcl]]
    kit::require packing
    uplevel #0 [list source [file join $root scripts cells_db.tcl]]
    load_dev $opt(-dev)
    set cells [cells_db::load $opt(-cellsfile) $opt(-sizes)]
    if {$opt(-bbox) ne ""} {
        set bb [read_bbox $opt(-bbox)]; set src [file tail $opt(-bbox)]
    } else {
        set bb [gds_bbox $root $opt(-gds) $opt(-cells)]
        set g [file normalize $opt(-gds)]
        if {[string first $root/ $g] == 0} { set g [string range $g [string length $root/] end] }
        set src "KLayout lef/gds_bbox.py on $g/*.gds"
    }
    set rows [dict create]
    foreach c $opt(-cells) { dict set rows $c [row $cells $c $bb] }
    write_data $opt(-out) $rows $src
    if {!$opt(-quiet)} { puts [table $rows] }
    # device rows of the cells of -rowcells that are among -cells
    set rowdata [dict create]
    foreach c $opt(-rowcells) {
        if {$c ni $opt(-cells)} continue
        dict set rowdata $c [rowmeasure $opt(-mag) $c $opt(-rowgap) $opt(-ringmax) $opt(-trackmin)]
    }
    if {[dict size $rowdata]} {
        set m [file normalize $opt(-mag)]
        if {[string first $root/ $m] == 0} { set m [string range $m [string length $root/] end] }
        write_rows $opt(-out) $rowdata "$m/*.mag, rowgap $opt(-rowgap) ringmax $opt(-ringmax) um"
        if {!$opt(-quiet)} { puts \n[rowtable $rowdata] }
    }
    puts "packing: [dict size $rows] cells -> $opt(-out)"
}
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {packing::main $::argv} err]} { puts stderr $err; exit 1 }
}

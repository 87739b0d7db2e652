# layout/lib.tcl - shared helpers of the Magic Tcl layout generators (issue 5).
# Sourced inside Magic (batch: magic -dnull -noconsole -rcfile <kit magicrc> layout/X.tcl).
#   lay::init CELL          read sizing/sizes.tcl (the one source of sizes) into ::size,
#                           parse the generator's arguments (-out DIR, -fault NAME), start CELL
#   lay::dev INST TYPE X Y PARAMS ?FLIP?
#                           place a kit-generated device (magic::gencell sg13g2::TYPE) with its
#                           centre at X Y (um), mirrored left to right with FLIP 1; returns a dict of its terminals in absolute um:
#                           cols {{x y0 y1 name} ...} (metal2 columns over the S/D contacts,
#                           finger order left to right; name D or S), gates {{x0 y0 x1 y1} ...}
#                           (gate contact metal1 pads), bbox {x0 y0 x1 y1}; caps: top/bot boxes
#   lay::rect LAYER X0 Y0 X1 Y1, lay::hwire/vwire, lay::via, lay::stack
#                           paint and routing helpers (um, snapped to the 5 nm grid)
#   lay::subring X0 Y0 X1 Y1  p+ substrate tap ring (sg13g2::hvsubconn_guard_draw) on the centre line
#   lay::nwring  X0 Y0 X1 Y1  n-well with n+ tap ring (sg13g2::hvnwell_draw) on the centre line
#   lay::pin NAME LAYER X0 Y0 X1 Y1  paint, label and make a port (a pin a user can route to)
#   lay::drop NET X Y, lay::touch NET X  channel routing: metal2 column to the metal3 bus ybus(NET)
#   lay::captop INFO, lay::tv2 X Y   MiM top plate to TopMetal2 (TopVia2 on the MiM contact)
#   lay::finish             write CELL.mag and CELL.gds into the output directory
# Coordinates are microns. Everything is written under the -out directory (build/layout).

namespace eval lay {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable out ""
    variable cell ""
    variable fault ""
    variable scratch ""
    variable npin 0
    variable devs [dict create]
}

proc lay::g {v} { return [expr {round($v / 0.005) * 0.005}] }
proc lay::fmt {v} { return [format %.3f [g $v]] }

proc lay::init {cellname} {
    variable root; variable out; variable cell; variable fault; variable scratch
    global argv size
    set out [file join $root build layout]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            -out   { set out [file normalize [lindex $argv [incr i]]] }
            -fault { set fault [lindex $argv [incr i]] }
        }
    }
    source [file join $root sizing sizes.tcl]
    # a planted fault writes a different cell and file name, so a faulty GDS is never the clean one
    set cell [expr {$fault eq "" ? $cellname : "${cellname}_f_$fault"}]
    set scratch [file join $out gen_$cell]
    file delete -force $scratch
    file mkdir $out $scratch
    cd $scratch
    foreach f [glob -nocomplain [file join $out $cell.mag]] { file delete $f }
    drc off
    snap internal
    load $cell
    units microns
    box 0 0 0 0
    return $cell
}

# parse a saved .mag: returns dict layer -> list of rects (um) and labels {name layer x y}
proc lay::parse_mag {file} {
    set f [open $file]; set text [read $f]; close $f
    set scale 0.01
    set layer ""; set rects [dict create]; set labels {}
    foreach l [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $l - a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $l - layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l - x0 y0 x1 y1]} {
            dict lappend rects $layer [list [expr {$x0*$scale}] [expr {$y0*$scale}] [expr {$x1*$scale}] [expr {$y1*$scale}]]
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $l - lt x0 y0 x1 y1 name]} {
            lappend labels [list $name $lt [expr {($x0+$x1)/2.0*$scale}] [expr {($y0+$y1)/2.0*$scale}]]
        }
    }
    return [list $rects $labels]
}

# place a kit-generated device with its centre (the generator's origin) at x y
proc lay::dev {inst type x y params {flip 0}} {
    variable scratch; variable devs
    box 0 0 0 0
    magic::gencell sg13g2::$type $inst {*}$params
    set cname [instance list celldef $inst]
    # instance bbox relative to its origin: from the child's own bbox
    set mf [file join $scratch $cname.mag]
    if {![file exists $mf]} { writeall force $cname }
    lassign [parse_mag $mf] rects labels
    set cb [lay::cellbbox $rects]
    # flip 1: the device mirrored left to right about its origin (x -> -x): a twin drawn as
    # the mirror image of its partner. Every x below goes through sx.
    set sx [expr {$flip ? -1 : 1}]
    select cell $inst
    if {$flip} { sideways; select cell $inst }
    # the instance lands with its lower-left bbox corner near the box; move its origin to x y
    set bb [box values]
    # origin now sits at bb.ll - (mirrored) cb.ll
    set ox [expr {[lindex $bb 0] - ($flip ? -[lindex $cb 2] : [lindex $cb 0])}]
    set oy [expr {[lindex $bb 1] - [lindex $cb 1]}]
    move [fmt [expr {$x - $ox}]]um [fmt [expr {$y - $oy}]]um
    select clear
    set info [dict create inst $inst cell $cname type $type x $x y $y flip $flip]
    set bx0 [expr {$flip ? -[lindex $cb 2] : [lindex $cb 0]}]; set bx1 [expr {$flip ? -[lindex $cb 0] : [lindex $cb 2]}]
    dict set info bbox [list [expr {$x+$bx0}] [expr {$y+[lindex $cb 1]}] [expr {$x+$bx1}] [expr {$y+[lindex $cb 3]}]]
    if {$type eq "cap_cmim"} {
        foreach {k lt} {top mimcapcontact bot metal5} {
            set r [lindex [dict get $rects $lt] 0]
            dict set info $k [list [expr {$x+[lindex $r 0]}] [expr {$y+[lindex $r 1]}] [expr {$x+[lindex $r 2]}] [expr {$y+[lindex $r 3]}]]
        }
        dict set info mim [lay::union_bbox [dict get $rects mimcap] $x $y]
    } else {
        # S/D columns: labelled contacts give the names; every diffusion contact column is one
        set dc [expr {[string match *nmos $type] ? "hvndiffc" : "hvpdiffc"}]
        set xs {}
        foreach r [dict get $rects $dc] { lappend xs [expr {([lindex $r 0]+[lindex $r 2])/2.0}] }
        set xs [lsort -real -unique [lmap v $xs {format %.3f $v}]]
        set cols {}
        set k 0
        foreach cx $xs {
            # metal2 column extent over this contact column (via1 + metal2 stubs)
            set y0 1e9; set y1 -1e9
            foreach lt {via1 metal2} {
                if {![dict exists $rects $lt]} continue
                foreach r [dict get $rects $lt] {
                    if {[lindex $r 0] <= $cx && [lindex $r 2] >= $cx} {
                        set y0 [expr {min($y0,[lindex $r 1])}]; set y1 [expr {max($y1,[lindex $r 3])}]
                    }
                }
            }
            # generator convention: contact columns alternate D S D S ... from the left
            lappend cols [list [expr {$x+$sx*$cx}] [expr {$y+$y0}] [expr {$y+$y1}] [expr {$k % 2 ? "S" : "D"}]]
            incr k
        }
        set cols [lsort -real -index 0 $cols]
        # check the convention against the generator's own labels
        foreach lb $labels {
            lassign $lb name lt lx ly
            if {$lt ne $dc} continue
            set t [string index $name 0]
            foreach c $cols {
                if {abs([lindex $c 0] - ($x+$sx*$lx)) < 0.01 && [lindex $c 3] ne $t} {
                    error "lay::dev $inst: column at [lindex $c 0] labelled $name, expected [lindex $c 3]"
                }
            }
        }
        set gates {}
        # (a device drawn with topc 0 botc 0 has no gate contact: empty list)
        foreach r [expr {[dict exists $rects polycont] ? [dict get $rects polycont] : {}}] {
            set gx0 [expr {$flip ? -[lindex $r 2] : [lindex $r 0]}]; set gx1 [expr {$flip ? -[lindex $r 0] : [lindex $r 2]}]
            lappend gates [list [expr {$x+$gx0}] [expr {$y+[lindex $r 1]}] [expr {$x+$gx1}] [expr {$y+[lindex $r 3]}]]
        }
        dict set info cols $cols
        dict set info gates [lay::merge_rows $gates]
    }
    dict set devs $inst $info
    return $info
}

proc lay::cellbbox {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    dict for {lt rl} $rects {
        if {$lt eq "checkpaint"} continue
        foreach r $rl {
            set x0 [expr {min($x0,[lindex $r 0])}]; set y0 [expr {min($y0,[lindex $r 1])}]
            set x1 [expr {max($x1,[lindex $r 2])}]; set y1 [expr {max($y1,[lindex $r 3])}]
        }
    }
    return [list $x0 $y0 $x1 $y1]
}
proc lay::union_bbox {rl dx dy} {
    set b [cellbbox [dict create a $rl]]
    return [list [expr {[lindex $b 0]+$dx}] [expr {[lindex $b 1]+$dy}] [expr {[lindex $b 2]+$dx}] [expr {[lindex $b 3]+$dy}]]
}
# polycont rects of one gate pad may come in pieces: merge touching rects
proc lay::merge_rows {rl} {
    set out {}
    foreach r [lsort -real -index 0 $rl] {
        set merged 0
        for {set i 0} {$i < [llength $out]} {incr i} {
            lassign [lindex $out $i] a0 b0 a1 b1
            lassign $r c0 d0 c1 d1
            if {$c0 <= $a1 + 1e-6 && $c1 >= $a0 - 1e-6 && $d0 <= $b1 + 1e-6 && $d1 >= $b0 - 1e-6} {
                lset out $i [list [expr {min($a0,$c0)}] [expr {min($b0,$d0)}] [expr {max($a1,$c1)}] [expr {max($b1,$d1)}]]
                set merged 1; break
            }
        }
        if {!$merged} { lappend out $r }
    }
    return $out
}

proc lay::rect {layer x0 y0 x1 y1} {
    box [fmt [expr {min($x0,$x1)}]]um [fmt [expr {min($y0,$y1)}]]um [fmt [expr {max($x0,$x1)}]]um [fmt [expr {max($y0,$y1)}]]um
    paint $layer
}
proc lay::erase_rect {layer x0 y0 x1 y1} {
    box [fmt [expr {min($x0,$x1)}]]um [fmt [expr {min($y0,$y1)}]]um [fmt [expr {max($x0,$x1)}]]um [fmt [expr {max($y0,$y1)}]]um
    erase $layer
}
# horizontal / vertical wire of width w on layer, centre line from a to b
proc lay::hwire {layer y xa xb w} { rect $layer [expr {min($xa,$xb)-$w/2.0}] [expr {$y-$w/2.0}] [expr {max($xa,$xb)+$w/2.0}] [expr {$y+$w/2.0}] }
proc lay::vwire {layer x ya yb w} { rect $layer [expr {$x-$w/2.0}] [expr {min($ya,$yb)-$w/2.0}] [expr {$x+$w/2.0}] [expr {max($ya,$yb)+$w/2.0}] }

# metal levels and the contact between level k and k+1
variable lay::metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
variable lay::vias   {via1 via2 via3 via4 via5 via6}
# one via between metal k and k+1 at x y: the Magic contact (cut + enclosure) with both metals
# painted around it (sizes from the kit's Magic DRC: via1-4 0.2 min with endcap, via5 0.62 with
# metal6 0.32 around it and 1.64 minimum width)
proc lay::via {k x y} {
    variable metals; variable vias
    set lo [lindex $metals [expr {$k-1}]]; set hi [lindex $metals $k]; set v [lindex $vias [expr {$k-1}]]
    if {$k < 5} {
        set h 0.15; set m 0.22
        rect $lo [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
        rect $hi [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
    } elseif {$k == 5} {
        set h 0.31
        rect $lo [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
        rect $hi [expr {$x-0.82}] [expr {$y-0.82}] [expr {$x+0.82}] [expr {$y+0.82}]
    } else {
        # TopVia2 (1.9 drawn = 0.9 cut + TopMetal1 enclosure), TopMetal1 pad 2.3, TopMetal2 2.0 min
        set h 0.95
        rect $lo [expr {$x-1.15}] [expr {$y-1.15}] [expr {$x+1.15}] [expr {$y+1.15}]
        rect $hi [expr {$x-1.0}] [expr {$y-1.0}] [expr {$x+1.0}] [expr {$y+1.0}]
    }
    rect $v [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# stack of vias from metal a up to metal b at x y
proc lay::stack {a b x y} { for {set k $a} {$k < $b} {incr k} { via $k $x $y } }

# substrate tap ring (p+ / hv) whose contact centre line is the rectangle x0 y0 x1 y1
proc lay::subring {x0 y0 x1 y1} {
    box [fmt $x0]um [fmt $y0]um [fmt $x1]um [fmt $y1]um
    sg13g2::hvsubconn_guard_draw
    ringwiden hvpsd $x0 $y0 $x1 $y1
}
# the kit ring's diffusion is 0.30 um wide, its ThickGateOx 0.84 um (< TGO.f 0.86 um in the
# kit's KLayout deck): widen the diffusion by 0.1 um on the inside of the ring
proc lay::ringwiden {type x0 y0 x1 y1} {
    set a 0.15; set b 0.25
    rect $type [expr {$x0+$a}] [expr {$y0-$a}] [expr {$x0+$b}] [expr {$y1+$a}]
    rect $type [expr {$x1-$b}] [expr {$y0-$a}] [expr {$x1-$a}] [expr {$y1+$a}]
    rect $type [expr {$x0-$a}] [expr {$y0+$a}] [expr {$x1+$a}] [expr {$y0+$b}]
    rect $type [expr {$x0-$a}] [expr {$y1-$b}] [expr {$x1+$a}] [expr {$y1-$a}]
}
# n-well with n+ tap ring on the centre line x0 y0 x1 y1 (well 0.77 beyond the centre line)
proc lay::nwring {x0 y0 x1 y1} {
    box [fmt $x0]um [fmt $y0]um [fmt $x1]um [fmt $y1]um
    sg13g2::hvnwell_draw
    ringwiden hvnsd $x0 $y0 $x1 $y1
}

# a pin: paint the box on layer, label it (sticky on that layer) and make it a port
proc lay::pin {name layer x0 y0 x1 y1 {dir inout}} {
    variable npin
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make [incr npin]
    port $name class $dir
    port $name use signal
}

# connect a MiM cap's top plate (info from lay::dev) at x y to TopMetal2: TopVia2 on the MiM
# contact. (Routing the top plate out on TopMetal1 trips Magic's MIM.e check, which does not see
# TopMetal1 over the MiM contact as connected; TopVia2 on the contact is clean in both decks.)
proc lay::captop {info} {
    lassign [dict get $info top] x0 y0 x1 y1
    set x [expr {($x0+$x1)/2.0}]; set y [expr {($y0+$y1)/2.0}]
    tv2 $x $y
    return [list $x $y]
}
# TopVia2 (1.9 drawn) with a TopMetal2 pad (2.0) at x y, on a MiM contact at least 1.9 wide
proc lay::tv2 {x y} {
    rect via6 [expr {$x-0.95}] [expr {$y-0.95}] [expr {$x+0.95}] [expr {$y+0.95}]
    rect metal7 [expr {$x-1.0}] [expr {$y-1.0}] [expr {$x+1.0}] [expr {$y+1.0}]
}

# flatten a placed instance into the cell (MiM caps: Magic's MIM.e check, metal6 spacing to
# an unrelated MiM, only sees metal6 and the cap's contact as connected within one cell)
proc lay::flatten_inst {inst} {
    flatten -doinplace $inst
}

# channel routing: global arrays ybus(net) (y of the net's metal3 bus) and busx(net) (x of
# every drop onto it, for the bus extent)
proc lay::touch {net x} { global busx; lappend busx($net) $x }
# a metal2 column from (x,yfrom) to the bus of net, via2 to the metal3 bus
proc lay::drop {net x yfrom} {
    global ybus
    set y $ybus($net)
    rect metal2 [expr {$x-0.1}] [expr {min($yfrom,$y)}] [expr {$x+0.1}] [expr {max($yfrom,$y)}]
    via 2 $x $y
    touch $net $x
}

# write CELL.mag and CELL.gds (the device subcells go into the GDS as well)
# children 0: a cell that places cells built by another generator (wta8: wta, wta_tail) writes
# only itself; writing the children again from this session rewrote their device subcells at
# a coarser magscale (geometry halved and rounded: connections lost)
proc lay::finish {{children 1}} {
    variable out; variable cell
    select top cell
    set bb [box values]
    cd $out
    save $cell
    # device subcells next to it (the .mag of the top refers to them by name)
    if {$children} { writeall force }
    gds write $cell.gds
    set w [expr {[lindex $bb 2]-[lindex $bb 0]}]; set h [expr {[lindex $bb 3]-[lindex $bb 1]}]
    puts [format "layout: %s bbox %.3f x %.3f um = %.1f um2" $cell $w $h [expr {$w*$h}]]
    set f [open [file join $out $cell.area] w]; puts $f [format "%.3f %.3f %.2f" $w $h [expr {$w*$h}]]; close $f
}

# flatten a cell of xschem/cells.tcl (loaded by scripts/cells_db.tcl into ::cells) to its
# transistors: returns {{name type d g s b w l ng} ...}; subcell devices named PREFIX/inst,
# their internal nets PREFIX/net. (Caps are not handled: draw them in a cell of their own.)
proc lay::flatcell {c {prefix ""} {netmap {}}} {
    if {![llength $netmap]} { foreach p [dict keys [dict get $::cells $c pins]] { dict set netmap $p $p } }
    set out {}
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
                lappend out [list $prefix$iname $type [dict get $n d] [dict get $n g] [dict get $n s] [dict get $n b] \
                    [dict get $params w] [dict get $params l] $ng]
            }
            cap { error "lay::flatcell: a cap in $c ($iname)" }
            default {
                set m {}
                foreach pin [dict keys [dict get $::cells $type pins]] { dict set m $pin [dict get $n $pin] }
                set out [concat $out [lay::flatcell $type "$prefix$iname/" $m]]
            }
        }
    }
    return $out
}

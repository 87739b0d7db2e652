# layout/wta_tail.tcl - the WTA's shared tail `wta_tail` (xschem/cells.tcl): one PMOS from vdd
# into the MP1 source line vs, gate vbp. Placed by wta8.tcl left of the first wta tile: it uses
# the wta tile's channel (bus y of vs, vbp, vdd from OUT/wta.floor, written by layout/wta.tcl:
# build wta first) so its bus stubs line up with the row's buses. Its right edge is x = 0 (the
# first tile's left ring side); its n-well (vdd) keeps 2 um (NW.b1 1.8) from the MP1 well (vs).
# Drops as in wta.tcl: S/D via2+via3 at the column foot, metal4 down; gate above, metal1 jog
# left, stack to metal4, metal4 down. Pins vs vbp vdd: the bus stubs' right ends (metal3).
# Run: magic -dnull -noconsole -rcfile <kit magicrc> layout/wta_tail.tcl [-out build/layout]
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cell [lay::init wta_tail]
source [file join $lay::root scripts cells_db.tcl]
cells_db::load [file join $lay::root xschem cells.tcl] [file join $lay::root sizing sizes.tcl]
set fl [file join $lay::out wta.floor]
if {![file exists $fl]} { error "wta_tail.tcl: build wta first (layout/wta.tcl writes $fl)" }
source $fl
set flat [lay::flatcell wta_tail]
if {[llength $flat] != 1} { error "wta_tail.tcl: expected one device in wta_tail" }
lassign [lindex $flat 0] name type nd ng ns nb w l nf
if {$type ne "pmos" || $nb ne "vdd"} { error "wta_tail.tcl: the tail is not a pmos on vdd" }
set ports [dict keys [dict get $cells wta_tail pins]]
foreach n [list $nd $ng $ns] { if {![info exists wta_ybus($n)]} { error "wta_tail.tcl: net $n not in the wta channel" } }

set jog 0.8
set p [list w [lay::fmt [expr {$w/double($nf)}]] l $l nf $nf topc 1 botc 0 viagate 0]
set t [lay::dev trial sg13_hv_$type 0 0 $p]
set cols [dict get $t cols]; lassign [dict get $t bbox] b0 b1 b2 b3
select cell trial; delete; select clear
# well ring: right side 0.77 + 2.0 + 0.77 left of the MP1 ring's left side (x = 0)
set rx1 -3.6
set ox [lay::g [expr {$rx1 - 1.8 - [lindex $cols end 0]}]]
set oy [lay::g [expr {$wta_nwv_y0 + 1.3 - $b1}]]
set info [lay::dev d1 sg13_hv_$type $ox $oy $p]
set cols [dict get $info cols]
proc drop4 {net x yfrom} {
    global wta_ybus
    lay::stack 2 4 $x $yfrom
    lay::vwire metal4 $x $yfrom $wta_ybus($net) 0.2
    lay::via 3 $x $wta_ybus($net)
    lappend ::busx($net) $x
}
foreach c $cols {
    lassign $c cx cy0 cy1 tt
    lay::rect metal2 [expr {$cx-0.1}] [expr {$cy0-0.35}] [expr {$cx+0.1}] $cy1
    drop4 [expr {$tt eq "D" ? $nd : $ns}] $cx [expr {$cy0-0.35}]
}
set gs [dict get $info gates]
set yj [expr {[lindex $gs 0 3] + 0.3}]
set xj [expr {[lindex $cols 0 0] - $jog}]
set gx1 -1e9
foreach gr $gs {
    lassign $gr a0 q0 a1 q1
    set gx1 [expr {max($gx1, $a1)}]
    lay::rect metal1 [expr {$a0-0.1}] $q0 [expr {$a1+0.1}] $yj
}
lay::rect metal1 $xj [expr {$yj-0.11}] $gx1 [expr {$yj+0.11}]
lay::stack 1 4 $xj $yj
lay::vwire metal4 $xj $yj $wta_ybus($ng) 0.2
lay::via 3 $xj $wta_ybus($ng)
lappend busx($ng) $xj
set ry1 [expr {[lindex [dict get $info bbox] 3] + 1.5}]
set rx0 [expr {$xj - 1.6}]
lay::nwring $rx0 $wta_nwv_y0 $rx1 $ry1
# ring to the vdd bus
set xvd [expr {$rx0 + 1.0}]
lay::rect metal1 [expr {$xvd-0.22}] $wta_ybus(vdd) [expr {$xvd+0.22}] $wta_nwv_y0
lay::stack 1 3 $xvd $wta_ybus(vdd); lappend busx(vdd) $xvd
# bus stubs to the right edge (x = 0), pins at their right ends
foreach n $ports {
    set a [tcl::mathfunc::min {*}$busx($n)]
    lay::hwire metal3 $wta_ybus($n) $a 0.0 0.44
    set dir [dict get [dict get $cells wta_tail pins] $n]
    set cls [expr {$dir eq "in" ? "input" : ($dir eq "out" ? "output" : "inout")}]
    lay::pin $n metal3 -0.6 [expr {$wta_ybus($n)-0.2}] 0.0 [expr {$wta_ybus($n)+0.2}] $cls
}
lay::finish
quit -noprompt

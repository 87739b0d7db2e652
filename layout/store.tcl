# layout/store.tcl - the storage element `store` (xschem/cells.tcl):
#   xsw nmos d=wl g=we s=vs b=vss   W/L = size(sw_w_um)/size(sw_l_um)
#   xsd nmos d=vs g=web s=vs b=vss  W/L = size(sw_dummy_w_um)/size(sw_l_um): half-width dummy,
#                                   on while the switch turns off, takes back its injected charge
#   xcs cap_cmim top=vs bot=vss     side size(store_side_um)
# The dummy sits left of the switch (the ring's left side moved out for it); its two S/D
# columns go down to metal3 at the vs stack's row and over to the stack (crossing wl on metal3).
# pins wl (metal2, bottom edge), we and web (metal2, top edge), vs (metal2, bottom edge;
# TopMetal2 over the cap top), vss (metal1 tap ring). A p+ substrate tap ring around the cell
# (latch-up rules).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#        layout/store.tcl [-out build/layout] [-fault mim_space|mim_059|mim_060|short|sw_w]
#   -fault mim_space: a second cap_cmim 0.5 um (< MIM.b 0.6 um) from Cs  -> DRC must fail
#   -fault mim_059  : edge twin: that cap 0.59 um from Cs (5 nm past MIM.b) -> MIM.b its only error
#   -fault mim_060  : edge twin: 0.60 um (at MIM.b)                          -> DRC clean
#   -fault short    : wl shorted to vs on metal2                        -> LVS must fail
#   -fault sw_w     : switch W one 5 nm step wider    -> LVS property error (W), not topology
# The faulty cells are named store_f_<fault> (own GDS), never the clean one.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cell [lay::init store]

# --- the switch, centred at 0 0; gate contact on top only
set sw [lay::dev xsw sg13_hv_nmos 0 0 [list w $size(sw_w_um) l $size(sw_l_um) nf 1 topc 1 botc 0]]
lassign [lindex [dict get $sw cols] 0] xd dy0 dy1
lassign [lindex [dict get $sw cols] 1] xs sy0 sy1
lassign [lindex [dict get $sw gates] 0] gx0 gy0 gx1 gy1
set gcx [expr {($gx0+$gx1)/2.0}]; set gcy [expr {($gy0+$gy1)/2.0}]

# --- the dummy, left of the switch (diffusions 0.37 um apart; its right column's via2 pad 0.35 um
# clear of the wl column); gate contact on top only
set xdm -1.5
set sd [lay::dev xsd sg13_hv_nmos $xdm 0 [list w $size(sw_dummy_w_um) l $size(sw_l_um) nf 1 topc 1 botc 0]]
set dcols [dict get $sd cols]
lassign [lindex [dict get $sd gates] 0] hx0 hy0 hx1 hy1
set hcx [expr {($hx0+$hx1)/2.0}]; set hcy [expr {($hy0+$hy1)/2.0}]

# --- Cs: top (metal6 over the MiM contact) = vs, bottom plate (metal5) = vss
set side $size(store_side_um)
set xst 1.6 ;# vs via stack (metal2 -> metal6)
set yst -1.0
# cap centre: the stack's TopMetal1 pad (half 1.15) 1.7 um from the MiM contact (TopMetal1
# spacing 1.64 um; MIM.e 0.6 um to the MiM; TopVia1 1.17 um from the MiM contact)
set cx [lay::g [expr {$xst + 1.15 + 1.7 + 0.2 + $side/2.0}]]
set cy $yst
set cs [lay::dev xcs cap_cmim $cx $cy [list w $side l $side]]
lassign [dict get $cs bot] px0 py0 px1 py1
lassign [dict get $cs mim] mx0 my0 mx1 my1

# metal1 over the S/D contacts of the minimum-width switch down to the M1.d area
foreach x [list $xd $xs] { lay::rect metal1 [expr {$x-0.15}] -0.4 [expr {$x+0.15}] -0.105 }

# --- tap ring (centre line): around the switch and the cap
set rx0 [expr {$xdm - 1.6}]; set rx1 [expr {$px1 + 0.6}]
set ry0 [lay::g [expr {$my0 - 0.81 - 0.15 - 0.9}]]; set ry1 [expr {$py1 + 0.7}]
lay::subring $rx0 $ry0 $rx1 $ry1
set edge_lo [expr {$ry0 - 0.6}]; set edge_hi [expr {$ry1 + 0.6}]

# --- wl: drain column down to the bottom edge
lay::rect metal2 [expr {$xd-0.1}] $dy0 [expr {$xd+0.1}] [expr {$edge_lo+0.4}]
lay::pin wl metal2 [expr {$xd-0.1}] $edge_lo [expr {$xd+0.1}] [expr {$edge_lo+0.4}]
# --- we: gate contact up to the top edge
lay::rect metal2 [expr {$gcx-0.1}] $gcy [expr {$gcx+0.1}] [expr {$edge_hi-0.4}]
lay::pin we metal2 [expr {$gcx-0.1}] [expr {$edge_hi-0.4}] [expr {$gcx+0.1}] $edge_hi input
# --- web: the dummy's gate contact up to the top edge
lay::rect metal2 [expr {$hcx-0.1}] $hcy [expr {$hcx+0.1}] [expr {$edge_hi-0.4}]
lay::pin web metal2 [expr {$hcx-0.1}] [expr {$edge_hi-0.4}] [expr {$hcx+0.1}] $edge_hi input
# --- vs: source column down to the stack's row, over to the stack, up to metal6, metal6 to the cap
lay::rect metal2 [expr {$xs-0.1}] $sy1 [expr {$xs+0.1}] [expr {$yst-0.1}]
lay::hwire metal2 $yst $xs $xst 0.2
lay::stack 2 7 $xst $yst
# the dummy's S/D columns (both vs): metal2 down to the stack's row, via2, metal3 over to the
# stack (over the wl column)
foreach c $dcols {
    lassign $c x y0
    lay::rect metal2 [expr {$x-0.1}] $y0 [expr {$x+0.1}] $yst
    lay::via 2 $x $yst
}
lay::hwire metal3 $yst [lindex $dcols 0 0] $xst 0.44
lay::captop $cs
lay::hwire metal7 $yst $xst $cx 2.0
lay::rect metal2 [expr {$xst-0.1}] $yst [expr {$xst+0.1}] [expr {$edge_lo+0.4}]
lay::pin vs metal2 [expr {$xst-0.1}] $edge_lo [expr {$xst+0.1}] [expr {$edge_lo+0.4}]
# --- vss: cap plate down to a metal1..metal5 stack next to the ring's bottom side
# (via4 kept 0.81 um from the MiM: MIM.i)
set yv [lay::g [expr {$ry0 + 0.5}]]
lay::rect metal5 [expr {$cx-0.31}] $yv [expr {$cx+0.31}] $py0
lay::stack 1 5 $cx $yv
lay::rect metal1 [expr {$cx-0.22}] $ry0 [expr {$cx+0.22}] $yv
lay::pin vss metal1 [expr {$rx0-0.08}] [expr {($ry0+$ry1)/2.0-0.5}] [expr {$rx0+0.08}] [expr {($ry0+$ry1)/2.0+0.5}]

# --- planted faults (scratch cells only)
switch -- $lay::fault {
    "" {}
    mim_space {
        # a second MiM cap whose MiM edge is 0.5 um from Cs's (MIM.b is 0.6 um)
        lay::dev xbad cap_cmim [expr {$mx1 + 0.5 + $side/2.0}] $cy [list w $side l $side]
    }
    mim_059 - mim_060 {
        # edge twins of mim_space: MiM edges 0.59 / 0.60 um apart. Its Vmim/TopMetal1 (0.2 um
        # inside the MiM) pulled back 1 um from the facing edge, so TopMetal1 keeps TM1.b
        # (1.64 um) to Cs's and MIM.b is the one rule in play
        set gap [expr {$lay::fault eq "mim_059" ? 0.59 : 0.60}]
        set bx [expr {$mx1 + $gap + $side/2.0}]
        set b [lay::dev xbad cap_cmim $bx $cy [list w $side l $side]]
        lay::flatten_inst xbad
        lassign [dict get $b top] tx0 ty0 tx1 ty1
        lay::erase_rect mimcapcontact $tx0 $ty0 [expr {$tx0 + 1.0}] $ty1
        lay::rect mimcap $tx0 $ty0 [expr {$tx0 + 1.0}] $ty1
        puts [format "store: fault %s: MiM edges %.3f um apart" $lay::fault [expr {[lindex [dict get $b mim] 0] - $mx1}]]
    }
    sw_w {
        # the generator centres W, so W + 5 nm comes out as + 10 nm: paint the step instead,
        # a 5 nm strip of gate and S/D diffusion along the gate's bottom edge (and of the poly
        # end cap below it, so W is the only change)
        lassign [lay::parse_mag [file join $lay::scratch [dict get $sw cell].mag]] r
        lassign [lindex [dict get $r hvnmos] 0] gx0 gy0 gx1
        lassign [lay::cellbbox [dict create d [dict get $r hvndiff]]] dx0 - dx1
        lassign [lay::cellbbox [dict create d [dict get $r poly]]] - py0
        lay::flatten_inst xsw
        lay::rect poly $gx0 [expr {$py0-0.005}] $gx1 $py0
        lay::rect hvnmos $gx0 [expr {$gy0-0.005}] $gx1 $gy0
        lay::rect hvndiff $dx0 [expr {$gy0-0.005}] $gx0 $gy0
        lay::rect hvndiff $gx1 [expr {$gy0-0.005}] $dx1 $gy0
    }
    short {
        # wl shorted to vs on metal2 below the switch
        lay::hwire metal2 [expr {$yst+0.3}] $xd $xs 0.2
    }
    default { error "store.tcl: unknown fault $lay::fault (mim_space mim_059 mim_060 short sw_w)" }
}
lay::flatten_inst xcs
if {$lay::fault eq "mim_space"} { lay::flatten_inst xbad }
lay::finish
quit -noprompt

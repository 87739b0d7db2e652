#!/usr/bin/env tclsh
# devchar.tcl - characterise IHP SG13G2 hv MOS and cap_cmim with ngspice, write sizing/devdata.tcl.
# usage: tclsh sizing/devchar.tcl ?-out sizing/devdata.tcl? ?-work build/devchar?
package require Tcl 8.6
package require cmdline
package require math::statistics

set t0 [clock milliseconds]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts kit.tcl]
kit::require devchar
array set opt [cmdline::getoptions argv {
    {out.arg  ""  "output Tcl file (default sizing/devdata.tcl)"}
    {work.arg ""  "work dir for decks and logs (default build/devchar)"}
}]
set out  [expr {$opt(out)  eq "" ? "$root/sizing/devdata.tcl" : [file normalize $opt(out)]}]
set work [expr {$opt(work) eq "" ? "$root/build/devchar" : [file normalize $opt(work)]}]
file delete -force $work
file mkdir $work
set fi [open $::env(PDK_ROOT)/$::env(PDK)/libs.tech/ngspice/.spiceinit]
set fo [open $work/.spiceinit w]
puts $fo "[read $fi]\nset num_threads=1"   ;# decks run side by side
close $fi; close $fo

# ---------------------------------------------------------------- deck generation
set CORNERS {tt ss ff sf fs}
set TEMPS {-40 27 85}
set BODY {{tt 27} {ss -40} {ff 85}}        ;# corner/temp pairs for the body-effect sweep
set VSB {0 0.5 1.0 1.5 2.0}
set VBSP {0 0.5 1.0 1.5}
set JD {0.05 0.1 0.2 0.5 1 2 5 10}         ;# uA/um
set GMCOND {{tt 27} {ss 85} {ff -40}}
set NMC 200
set pn {n nmos} ; set pp {p pmos}
proc probe {inst par} {
    set t [expr {[string index $inst 1] eq "n" ? "nmos" : "pmos"}]
    return "@n.$inst.nsg13_hv_$t\[$par\]"
}
# echo KEY EXPR into the deck's .res file (let first: echo can't evaluate expressions)
proc out {key expr} { return "let q_ = $expr\necho \"$key \$&q_\" >> \$resfile\n" }

proc mosdeck {c} {
    set d "* devchar corner $c\n.lib cornerMOShv.lib mos_$c\n"
    append d {
XN1 dn1 gn1 0 bn1 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
vdn1 dn1 0 0.1
vgn1 gn1 0 0
vbn1 bn1 0 0
XP1 dp1 gp1 0 bp1 sg13_hv_pmos w=1u l=0.40u ng=1 m=1
vdp1 dp1 0 -0.1
vgp1 gp1 0 0
vbp1 bp1 0 0
XN2 dn2 gn2 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
vdn2 dn2 0 1
vgn2 gn2 0 0
XP2 dp2 gp2 0 0 sg13_hv_pmos w=2u l=0.40u ng=1 m=1
vdp2 dp2 0 -1
vgp2 gp2 0 0
XN3 dn3 0 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
vdn3 dn3 0 1.5
XN4 dn4 0 0 0 sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
vdn4 dn4 0 1.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
}
    append d "set resfile = mos_$c.res\n"
    append d "save all [probe xn1 vth] [probe xp1 vth] [probe xn2 gm] [probe xp2 gm] [probe xn3 ijd] [probe xn4 ijd]\n"
    foreach T $::TEMPS {
        append d "option temp=$T\n"
        append d "dc vgn1 0 2.5 0.005\nwrdata vthn_${c}_${T}_0.dat vdn1#branch [probe xn1 vth]\n"
        append d "dc vgp1 0 -2.5 -0.005\nwrdata vthp_${c}_${T}_0.dat vdp1#branch [probe xp1 vth]\n"
        if {"$c $T" in $::BODY} {
            foreach v [lrange $::VSB 1 end] {
                append d "alter vbn1 dc=-$v\ndc vgn1 0 2.5 0.005\nwrdata vthn_${c}_${T}_$v.dat vdn1#branch\n"
            }
            foreach v [lrange $::VBSP 1 end] {
                append d "alter vbp1 dc=$v\ndc vgp1 0 -2.5 -0.005\nwrdata vthp_${c}_${T}_$v.dat vdp1#branch\n"
            }
            append d "alter vbn1 dc=0\nalter vbp1 dc=0\n"
        }
        if {"$c $T" in $::GMCOND} {
            append d "dc vgn2 0 2.5 0.002\nwrdata gmn_${c}_$T.dat vdn2#branch [probe xn2 gm]\n"
            append d "dc vgp2 0 -2.5 -0.002\nwrdata gmp_${c}_$T.dat vdp2#branch [probe xp2 gm]\n"
        }
        if {$T == 85 && $c in {tt ff ss}} {
            foreach vds {1.5 0.1} {
                append d "alter vdn3 dc=$vds\nalter vdn4 dc=$vds\nop\n"
                append d [out ioff_0.3_$vds -vdn3#branch] [out ioff_1.2_$vds -vdn4#branch]
                append d [out ijd_0.3_$vds [probe xn3 ijd]] [out ijd_1.2_$vds [probe xn4 ijd]]
            }
            append d "alter vdn3 dc=1.5\nalter vdn4 dc=1.5\n"
        }
    }
    return "$d.endc\n.end\n"
}

# MOS capacitances (AC admittance at 1 MHz + op probes) and switched channel charge, tt 27 C
proc capdeck {} {
    set d {* devchar MOS capacitance and channel charge
.lib cornerMOShv.lib mos_tt
XN5 dn5 gn5 sn5 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
vdn5 dn5 0 1.5 ac 0
vgn5 gn5 0 1.2 ac 0
vsn5 sn5 0 0 ac 0
XP5 dp5 gp5 sp5 0 sg13_hv_pmos w=10u l=1u ng=1 m=1
vdp5 dp5 0 -1.5 ac 0
vgp5 gp5 0 -1.2 ac 0
vsp5 sp5 0 0 ac 0
XN6 sd6 gn6 sd6 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
vsd6 sd6 0 0
* weak-inversion PMOS follower, n-well at VDD: 0.006 uA/um like the sampling followers
XP7 0 gp7 sp7 vw7 sg13_hv_pmos w=20u l=2u ng=2 m=1
vw7 vw7 0 3.3
vgp7 gp7 0 0.9 ac 0
ip7 vw7 sp7 dc 0.12u ac 0
vgn6 gn6 0 pwl(0 0 10n 0 110n 3.3)
.control
set num_threads=1
set resfile = cap.res
}
    append d "save all [probe xn5 cgg] [probe xn5 cgs] [probe xn5 cgd] [probe xn5 cgsol] [probe xn5 cgdol]\n"
    append d "save [probe xp5 cgg] [probe xp5 cgs] [probe xp5 cgd] [probe xp5 cgsol] [probe xp5 cgdol] [probe xn6 cgsol]\n"
    append d "op\n"
    foreach x {n p} {
        foreach par {cgg cgs cgd cgsol cgdol} { append d [out op_${par}_$x [probe x${x}5 $par]] }
    }
    append d [out op_cgsol_n6 [probe xn6 cgsol]]
    # follower: gate load with the source following, source-node capacitance, gm+gmb
    append d "alter vgp7 acmag=1\nac lin 1 1e6 1e6\n"
    append d [out fol_cg "-imag(vgp7#branch)/(2*pi*1e6)"]
    append d [out fol_gain "real(v(sp7))"]
    append d "alter vgp7 acmag=0\nalter ip7 acmag=1\nac lin 1 1e6 1e6\n"
    append d [out fol_cs "imag(1/v(sp7))/(2*pi*1e6)"]
    append d [out fol_g "real(1/v(sp7))"]
    append d "alter ip7 acmag=0\n"
    # C_gX = -dQg/dVX from the gate current with ac on terminal X (gate itself: +dQg/dVg)
    foreach bias {on off} {
        if {$bias eq "off"} { append d "alter vgn5 dc=0\nalter vdn5 dc=0\nalter vgp5 dc=0\nalter vdp5 dc=0\nop\n" }
        foreach t {g d s} sg {-1 1 1} {
            append d "alter v${t}n5 acmag=1\nalter v${t}p5 acmag=1\nac lin 1 1e6 1e6\n"
            append d [out ac_c${t}_${bias}_n "$sg*imag(vgn5#branch)/(2*pi*1e6)"]
            append d [out ac_c${t}_${bias}_p "$sg*imag(vgp5#branch)/(2*pi*1e6)"]
            append d "alter v${t}n5 acmag=0\nalter v${t}p5 acmag=0\n"
        }
    }
    # gate 0 -> 3.3 V with source=drain held at Vc: charge drawn through s/d and through the gate
    foreach vc {0.3 0.9 1.5} {
        append d "alter vsd6 dc=$vc\ntran 0.5n 200n\n"
        append d "meas tran qsd_ integ vsd6#branch from=0 to=200n\nmeas tran qg_ integ vgn6#branch from=0 to=200n\n"
        append d [out qsd_$vc qsd_] [out qg_$vc -qg_]
    }
    return "$d.endc\n.end\n"
}

proc cmimdeck {c} {
    set d "* devchar cap_cmim $c\n.lib cornerCAP.lib cap_$c\n"
    foreach s {5 10 20} { append d "XC$s t$s 0 cap_cmim w=${s}u l=${s}u\nvc$s t$s 0 0 ac 1\n" }
    append d ".control\nset num_threads=1\nset resfile = cmim_$c.res\nac lin 1 1e6 1e6\n"
    foreach s {5 10 20} { append d [out cmim_$s "-imag(vc$s#branch)/(2*pi*1e6)"] }
    return "$d.endc\n.end\n"
}

# Monte Carlo: one process, setseed + reset per sample (.option seed would repeat one sample)
proc mcdeck {} {
    set d {* devchar Monte Carlo mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ_mismatch
XN7 dn7 gn7 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 mm_ok=1
vdn7 dn7 0 0.1
vgn7 gn7 0 0
XP7 dp7 gp7 0 0 sg13_hv_pmos w=1u l=0.40u ng=1 m=1 mm_ok=1
vdp7 dp7 0 -0.1
vgp7 gp7 0 0
XC7 t7 0 cap_cmim w=10u l=10u mm_ok=1
vc7 t7 0 0 ac 1
.control
set num_threads=1
set resfile = mc.res
setseed 1
}
    append d "repeat $::NMC\nreset\n"
    append d "dc vgn7 0.2 1.2 0.002\nmeas dc vtn_ find v(gn7) when vdn7#branch=[expr {-100e-9/0.45}]\necho \"vtn \$&vtn_\" >> \$resfile\n"
    append d "dc vgp7 -0.2 -1.2 -0.002\nmeas dc vtp_ find v(gp7) when vdp7#branch=[expr {100e-9/0.40}]\necho \"vtp \$&vtp_\" >> \$resfile\n"
    append d "ac lin 1 1e6 1e6\n[out mc -imag(vc7#branch)/(2*pi*1e6)]"
    append d "end\n"
    return "$d.endc\n.end\n"
}

# Intrinsic gain: W=4u, the L set, all sharing one gate source; |Vgs| swept, the density picked by
# interpolation in Tcl. Each |Vds| is swept at Vds-DV, Vds, Vds+DV so the gds probe can be checked by
# central difference. Long 8/8 devices (moderate inversion at LONGI) ride along in the tt deck at |Vds|=1.
set GAINL {n {0.45 1 2 4} p {0.40 1 2 4}}
set GAINVDS {0.6 1.0 1.5}
set GAINJD 0.5                              ;# uA/um
set GAINW 4
set GAINDV 0.01
set GAINCOND {{tt 27} {ss 85 2 1.0} {ff -40 2 1.0}}   ;# corner temp ?L Vds? (tt: all)
set LONGI {0.25 0.5 1 2}                    ;# uA, W/L=8/8
proc gaindeck {c T {lsel {}} {vsel {}}} {
    set d "* devchar intrinsic gain, mos_$c $T C\n.lib cornerMOShv.lib mos_$c\n"
    set sv {}
    foreach {x t} {n nmos p pmos} {
        set s [expr {$x eq "n" ? 1 : -1}]
        append d "vg$x g$x 0 0\n"
        set i 0
        foreach L [dict get $::GAINL $x] {
            incr i
            if {$lsel ne "" && $L != $lsel} continue
            append d "X${x}A$i da$x$i g$x 0 0 sg13_hv_$t w=${::GAINW}u l=${L}u ng=1 m=1\nvda$x$i da$x$i 0 [expr {$s*1.0}]\n"
            lappend sv [probe x${x}a$i gm] [probe x${x}a$i gds]
        }
        if {$c eq "tt"} {
            append d "X${x}L dl$x g$x 0 0 sg13_hv_$t w=8u l=8u ng=1 m=1\nvdl$x dl$x 0 $s\n"
            lappend sv [probe x${x}l gm]
        }
    }
    append d ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption temp=$T\nsave all [join $sv]\n"
    foreach vds [expr {$vsel eq "" ? $::GAINVDS : $vsel}] {
        foreach dv [list -$::GAINDV 0 $::GAINDV] {
            set v [expr {$vds + $dv}]
            foreach {x s} {n 1 p -1} {
                set i 0
                foreach L [dict get $::GAINL $x] {
                    incr i
                    if {$lsel ne "" && $L != $lsel} continue
                    append d "alter vda$x$i dc=[expr {$s*$v}]\n"
                }
            }
            foreach {x s} {n 1 p -1} {
                append d "dc vg$x [expr {$s*0.2}] [expr {$s*2.0}] [expr {$s*0.001}]\n"
                set i 0
                foreach L [dict get $::GAINL $x] {
                    incr i
                    if {$lsel ne "" && $L != $lsel} continue
                    append d "wrdata gain${x}_${c}_${L}_${vds}_$dv.dat vda$x$i#branch [probe x${x}a$i gm] [probe x${x}a$i gds]\n"
                }
                if {$c eq "tt" && $vds == 1.0 && $dv == 0} {
                    append d "wrdata long${x}.dat vdl$x#branch [probe x${x}l gm]\n"
                }
            }
        }
    }
    return "$d.endc\n.end\n"
}

set decks {}
foreach c $CORNERS { lappend decks mos_$c [mosdeck $c] }
lappend decks mc [mcdeck] cap [capdeck]
foreach g $GAINCOND { lappend decks gain_[lindex $g 0] [gaindeck {*}$g] }
foreach c {typ bcs wcs} { lappend decks cmim_$c [cmimdeck $c] }

# ---------------------------------------------------------------- run, 2 at a time
# A pipe per deck lets two run side by side. ngspice's stdout+stderr stay on the pipe (2>@1, so its
# warnings never raise) and are copied to $n.log here: with "ngspice -o log" the pipe reaches EOF at
# start-up and the blocking close then stalled the event loop until that deck ended (decks ran serially).
# The long Monte Carlo deck goes first.
cd $work
set queue [dict keys $decks]
set queue [linsert [lsearch -all -inline -not -exact $queue mc] 0 mc]
set running 0
proc launch {} {
    global queue running decks
    while {$running < 2 && [llength $queue]} {
        set queue [lassign $queue n]
        set f [open $n.cir w]; puts -nonewline $f [dict get $decks $n]; close $f
        # one folder per worker: each ngspice starts in its own .run/<deck> (a copy of the
        # .spiceinit, num_threads=1), never in a folder another running deck uses; what it
        # writes (named after its deck) moves up into the work dir when it ends (finish)
        file delete -force .run/$n; file mkdir .run/$n; file copy .spiceinit .run/$n/.spiceinit
        cd .run/$n
        set p [open "|ngspice -b [file join $::work $n.cir] 2>@1" r]
        cd $::work
        fconfigure $p -blocking 0
        set ::log($n) [open $n.log w]
        fileevent $p readable [list finish $n $p]
        incr running
    }
    if {!$running} { set ::alldone 1 }
}
proc finish {n p} {
    puts -nonewline $::log($n) [read $p]
    if {![eof $p]} return
    close $::log($n)
    fconfigure $p -blocking 1
    if {[catch {close $p} e]} { puts stderr "devchar: ngspice $n: $e (see $n.log)" }
    foreach g [glob -nocomplain -types f -directory .run/$n *] { file rename -force $g . }
    file delete -force .run/$n
    incr ::running -1
    launch
}
launch
vwait alldone
catch {file delete .run}   ;# empty now: each deck's folder went when it ended

# ---------------------------------------------------------------- read back and check
proc fail {msg} { puts stderr "devchar: $msg"; exit 1 }
proc finite {v} { expr {[string is double -strict $v] && $v == $v && abs($v) < 1e300} }
proc chk {key v lo hi} {
    if {![finite $v] || $v < $lo || $v > $hi} { fail "$key = $v outside \[$lo, $hi\]" }
    return $v
}
proc readres {n} {
    if {![file exists $n.res]} { fail "$n produced no results (see $::work/$n.log)" }
    set r {}
    set f [open $n.res]
    foreach l [split [read $f] \n] { if {[llength $l] >= 2} { dict set r [lindex $l 0] [lrange $l 1 end] } }
    close $f
    return $r
}
proc readdat {file} {
    if {![file exists $file]} { fail "missing sweep $file (see logs in $::work)" }
    set f [open $file]; gets $f; set rows {}
    while {[gets $f l] >= 0} { if {[llength $l]} { lappend rows $l } }
    close $f
    return $rows
}
# first Vg where |I| reaches target (log interpolation); returns {|Vg| fraction-interpolated row}
proc cross {rows target} {
    set prev {}
    foreach r $rows {
        set i [expr {abs([lindex $r 1])}]
        if {$i >= $target && $prev ne ""} {
            set i0 [expr {abs([lindex $prev 1])}]
            set f [expr {(log($target)-log($i0))/(log($i)-log($i0))}]
            set o {}
            foreach a $prev b $r { lappend o [expr {$a + $f*($b-$a)}] }
            # d ln|I| / dVg from the same two points, to check the gm probe
            lappend o [expr {(log($i)-log($i0))/abs([lindex $r 0]-[lindex $prev 0])}]
            return [list [expr {abs([lindex $o 0])}] $o]
        }
        set prev $r
    }
    return {NaN {}}
}

set lines {}
proc emit {key v unit how} { lappend ::lines [format "set dev(%s) %.6g ;# %s, %s" $key $v $unit $how] }

# Vth and body effect
foreach {x t W L} {n nmos 1 0.45 p pmos 1 0.40} {
    set icc [expr {100e-9*$W/$L}]
    foreach c $CORNERS {
        foreach T $TEMPS {
            lassign [cross [readdat vth${x}_${c}_${T}_0.dat] $icc] vt row
            emit vth$x\($c,$T) [chk vth$x\($c,$T) $vt 0.2 1.3] V \
                "|Vgs| at |Id|=100nA*W/L, W/L=$W/$L, |Vds|=0.1, mos_$c, $T C"
            if {$c eq "tt" && $T == 27} {
                set vp [expr {abs([lindex $row 2])}]
                emit vth${x}_psp(tt,27) [chk vth${x}_psp $vp 0.2 1.3] V "PSP op probe vth at that bias (for comparison)"
            }
            if {"$c $T" ni $BODY} continue
            foreach v [expr {$x eq "n" ? $VSB : $VBSP}] {
                set k vth${x}_v[expr {$x eq "n" ? "sb" : "bs"}]($c,$T,$v)
                lassign [cross [readdat vth${x}_${c}_${T}_[expr {$v == 0 ? 0 : $v}].dat] $icc] vt
                emit $k [chk $k $vt 0.2 1.8] V "as vth$x with [expr {$x eq "n" ? "Vsb" : "Vbs (n-well above source)"}]=$v"
            }
        }
    }
}
# gm/Id and Vgs versus current density
foreach {x W L} {n 2 0.45 p 2 0.40} {
    foreach cT $GMCOND {
        lassign $cT c T
        set rows [readdat gm${x}_${c}_$T.dat]
        foreach j [expr {$c eq "tt" ? $JD : {0.5 2}}] {
            set sfx [expr {$c eq "tt" ? "($j)" : "($c,$T,$j)"}]
            lassign [cross $rows [expr {$j*$W}]e-6] vg row
            if {$vg eq "NaN"} { fail "gmid_$x$sfx: density not reached" }
            set gmid [expr {[lindex $row 2]/($j*$W*1e-6)}]
            if {abs($gmid/[lindex $row 3]-1) > 0.1} { fail "gmid_$x$sfx: probe gm/Id $gmid vs dlnI/dV [lindex $row 3]" }
            emit gmid_$x$sfx [chk gmid_$x$sfx $gmid 1 40] 1/V \
                "PSP gm probe / Id at Id/W=$j uA/um, W/L=$W/$L, |Vds|=1, mos_$c, $T C"
            emit vgs_$x$sfx [chk vgs_$x$sfx $vg 0 2.5] V "|Vgs| at that density"
        }
    }
}
# intrinsic gain and output conductance at GAINJD uA/um; gds probe checked against the central
# difference of Id (log-interpolated at the same Vgs) from the Vds-DV / Vds+DV sweeps
proc ipol {rows k f} {   ;# |I| between rows k-1 and k at fraction f, interpolated in log
    set a [expr {abs([lindex $rows $k-1 1])}]; set b [expr {abs([lindex $rows $k 1])}]
    return [expr {exp(log($a) + $f*(log($b)-log($a)))}]
}
foreach cond $GAINCOND {
    lassign $cond c T lsel vsel
    foreach x {n p} {
        foreach L [dict get $GAINL $x] {
            if {$lsel ne "" && $L != $lsel} continue
            foreach vds [expr {$vsel eq "" ? $GAINVDS : $vsel}] {
                set sfx [expr {$c eq "tt" ? "($L,$vds)" : "($c,$T,$L,$vds)"}]
                set id [expr {$GAINJD*$GAINW*1e-6}]
                set rows [readdat gain${x}_${c}_${L}_${vds}_0.dat]
                lassign [cross $rows $id] vg row
                if {$vg eq "NaN"} { fail "gds_$x$sfx: density not reached" }
                # locate the bracketing rows again for the +-DV sweeps (same Vgs grid)
                set k 0
                foreach r $rows { if {abs([lindex $r 1]) >= $id} break; incr k }
                set v0 [expr {abs([lindex $rows $k-1 0])}]; set v1 [expr {abs([lindex $rows $k 0])}]
                set f [expr {($vg-$v0)/($v1-$v0)}]
                set im [ipol [readdat gain${x}_${c}_${L}_${vds}_-$GAINDV.dat] $k $f]
                set ip [ipol [readdat gain${x}_${c}_${L}_${vds}_$GAINDV.dat] $k $f]
                set gdsfd [expr {($ip-$im)/(2*$GAINDV)}]
                set gm [expr {abs([lindex $row 2])}]; set gds [expr {abs([lindex $row 3])}]
                if {abs($gm/$id/[lindex $row 4]-1) > 0.1} { fail "gm_$x$sfx: probe gm/Id [expr {$gm/$id}] vs dlnI/dV [lindex $row 4]" }
                if {abs($gds/$gdsfd-1) > 0.05} { fail "gds_$x$sfx: probe $gds vs central difference $gdsfd" }
                set how "W/L=$GAINW/$L, Id/W=$GAINJD uA/um (|Vgs|=[format %.4f $vg]), |Vds|=$vds, mos_$c, $T C"
                emit gds_$x$sfx [chk gds_$x$sfx $gds 1e-10 1e-5] S "PSP gds probe (central-difference check [format %+.1f [expr {($gds/$gdsfd-1)*100}]] %), $how"
                emit av_$x$sfx [chk av_$x$sfx [expr {$gm/$gds}] 3 3000] 1 "gm/gds, same bias"
            }
        }
    }
}
# gm/Id of long devices, W/L=8/8, |Vds|=1, tt 27 C. Despite the 8 um length these currents are moderate
# inversion (nmos gm/Id ~17..8, pmos ~12..5 /V); weak inversion (>~23 /V) only sets in below ~10-20 nA.
foreach x {n p} {
    set rows [readdat long$x.dat]
    foreach i $LONGI {
        lassign [cross $rows [expr {$i*1e-6}]] vg row
        if {$vg eq "NaN"} { fail "gmid_${x}l($i): current not reached" }
        set gmid [expr {abs([lindex $row 2])/($i*1e-6)}]
        if {abs($gmid/[lindex $row 3]-1) > 0.1} { fail "gmid_${x}l($i): probe gm/Id $gmid vs dlnI/dV [lindex $row 3]" }
        emit gmid_${x}l($i) [chk gmid_${x}l($i) $gmid 2 40] 1/V "PSP gm probe / Id at |Id|=$i uA, W/L=8/8, |Vds|=1, mos_tt, 27 C"
        emit vgs_${x}l($i) [chk vgs_${x}l($i) $vg 0 2.5] V "|Vgs| at that current"
    }
}
# off current and drain junction leakage, 85 C
foreach c {tt ff ss} {
    set r [readres mos_$c]
    foreach w {0.3 1.2} {
        foreach vds {1.5 0.1} {
            set sfx [expr {$vds == 1.5 ? "" : "_vds0.1"}]
            set k ioff_n$sfx\($c,$w)
            emit $k [chk $k [dict get $r ioff_${w}_$vds] 1e-16 1e-7] A \
                "drain current, nmos W/L=$w/0.45, Vgs=0, Vds=$vds, mos_$c, 85 C"
        }
        set k jleak_n($c,$w)
        emit $k [chk $k [expr {-[dict get $r ijd_${w}_1.5]}] 0 1e-9] A \
            "PSP probe -ijd: drain-bulk junction leakage at Vdb=1.5, default ad/pd, mos_$c, 85 C"
    }
}
# MOS capacitances
set r [readres cap]
set A 10e-12 ; set W 10e-6
foreach x {n p} {
    set g [chk ac_cgg_$x [dict get $r ac_cg_on_$x] 1e-15 1e-12]
    emit cgg_$x [expr {$g/$A}] F/m2 "AC Cgg/(W*L drawn), W/L=10/1, |Vgs|=1.2, |Vds|=1.5, tt 27 C, incl. overlaps"
    foreach t {d s} {
        set v [chk ac_cg${t}_$x [dict get $r ac_c${t}_on_$x] 0 1e-12]
        emit cg${t}_$x [expr {$v/$A}] F/m2 "AC -dQg/dV$t /(W*L drawn), same bias, incl. overlap"
    }
    set g [chk op_cgg_$x [expr {abs([dict get $r op_cgg_$x])}] 1e-15 1e-12]
    emit cggi_$x [expr {$g/$A}] F/m2 "PSP op probe cgg (intrinsic, no overlap)/(W*L), same bias"
    foreach t {d s} {
        set v [chk ac_cg${t}0_$x [dict get $r ac_c${t}_off_$x] 1e-17 1e-13]
        emit cg${t}ov_$x [expr {$v/$W}] F/m "AC -dQg/dV$t /W at Vgs=Vds=0 (overlap+fringe), W/L=10/1"
        set v [chk op_cg${t}ol_$x [expr {abs([dict get $r op_cg${t}ol_$x])}] 1e-17 1e-13]
        emit cg${t}ol_$x [expr {$v/$W}] F/m "PSP op probe cg${t}ol/W at |Vgs|=1.2 bias"
    }
}
emit cgsol_n(0.3) [expr {[chk cgsol_n6 [dict get $r op_cgsol_n6] 1e-18 1e-14]/0.3e-6}] F/m \
    "PSP op probe cgsol/W, nmos 0.3/0.45 at Vg=Vs=Vd=0, tt 27 C"
foreach vc {0.3 0.9 1.5} {
    emit qch_n($vc) [chk qch_n($vc) [dict get $r qsd_$vc] 1e-17 1e-13] C \
        "charge out of source+drain (held at $vc V) as gate 0->3.3 V, nmos 0.3/0.45, tt 27 C (channel + overlap)"
    emit qg_n($vc) [chk qg_n($vc) [dict get $r qg_$vc] 1e-17 1e-13] C "gate charge change in the same step (incl. bulk)"
}
# weak-inversion follower (n-well at VDD)
set r [readres cap]
emit cgg_pfol [chk cgg_pfol [expr {[dict get $r fol_cg]/40e-12}] 1e-5 5e-3] F/m2 \
    "gate load of a PMOS follower per W*L, source following, 20/2 ng=2, 0.12 uA, n-well 3.3 V, gate 0.9 V, tt 27 C, AC 1 MHz"
emit gain_pfol [chk gain_pfol [dict get $r fol_gain] 0.5 1.0] 1 "its small-signal gain vs/vg"
emit csrc_pfol [chk csrc_pfol [expr {[dict get $r fol_cs]/20e-6}] 1e-12 1e-8] F/m "its source-node capacitance per W (junction, Cgs, n-well side)"
emit gmid_pfol [chk gmid_pfol [expr {[dict get $r fol_g]/0.12e-6}] 5 60] 1/V "(gm+gmb+gds)/Id at the source node"
# cap_cmim: fit C = Ca*A + Cp*P on 10 and 20 um, check 5 um
foreach c {typ bcs wcs} {
    set r [readres cmim_$c]
    foreach s {5 10 20} {
        set C($s) [chk cmim($c,$s) [dict get $r cmim_$s] 1e-15 1e-11]
        emit cmim($c,$s) $C($s) F "AC 1 MHz, cap_cmim w=l=${s}u, cap_$c"
    }
    set a1 100e-12; set p1 40e-6; set a2 400e-12; set p2 80e-6
    set cp [expr {($C(20)*$a1 - $C(10)*$a2)/($p2*$a1 - $p1*$a2)}]
    set ca [expr {($C(10) - $cp*$p1)/$a1}]
    set e5 [expr {($ca*25e-12 + $cp*20e-6)/$C(5) - 1}]
    if {abs($e5) > 0.01} { fail "cmim fit ($c) misses 5x5 by [expr {$e5*100}] %" }
    emit cmim_area($c) [chk cmim_area($c) $ca 5e-4 5e-3] F/m2 "fit on 10x10 and 20x20 (5x5 within [format %.2g [expr {$e5*100}]] %)"
    emit cmim_perim($c) [chk cmim_perim($c) $cp 0 1e-9] F/m "same fit"
}
# Monte Carlo
set r [open mc.res]; set vn {}; set vp {}; set cm {}
foreach l [split [read $r] \n] {
    switch [lindex $l 0] { vtn { lappend vn [lindex $l 1] } vtp { lappend vp [lindex $l 1] } mc { lappend cm [lindex $l 1] } }
}
close $r
if {[llength $vn] != $NMC || [llength $vp] != $NMC || [llength $cm] != $NMC} { fail "Monte Carlo: got [llength $vn]/[llength $cm] of $NMC samples" }
foreach {x vals W L} [list n $vn 1 0.45 p $vp 1 0.40] {
    foreach v $vals { if {![finite $v]} { fail "mc vth$x sample $v" } }
    set m [expr {abs([math::statistics::mean $vals])}]
    set s [math::statistics::stdev $vals]
    emit vth${x}_mc_mean [chk vth${x}_mc_mean $m 0.3 1.0] V "mean |Vth| (100nA*W/L), $NMC samples, mos_tt_mismatch mm_ok=1, W/L=$W/$L, 27 C"
    emit vth${x}_mc_sigma [chk vth${x}_mc_sigma $s 1e-4 0.05] V "sigma of the same"
    emit avt_$x [expr {$s*sqrt($W*$L)*1e-6}] V*m "A_VT = sigma*sqrt(W*L drawn)"
}
set m [math::statistics::mean $cm]; set s [math::statistics::stdev $cm]
emit cmim_mc_mean [chk cmim_mc_mean $m 1e-13 2e-13] F "mean C, $NMC samples cap_typ_mismatch mm_ok=1, 10x10"
emit cmim_mc_rsigma [chk cmim_mc_rsigma [expr {$s/$m}] 1e-5 0.01] 1 "sigma(C)/C of the same"
emit acmim [expr {100*$s/$m*10}] %*um "sigma(C)/C*sqrt(area in um2)"

# ---------------------------------------------------------------- layout footprints
# The area row is estimated from the kit generator's own device outlines, not
# a rule of thumb: bbox width = nf L + x0 + (nf-1) px, height = W + hy.
set ms [open $work/footprint.tcl w]
puts $ms {load fp_warm
catch {magic::gencell sg13g2::sg13_hv_nmos fp_w0 w 1 l 1 nf 1}
set i 0
foreach dev {sg13_hv_nmos sg13_hv_pmos} { foreach {w l nf} {10 2 1  10 2 4  1 0.45 1} {
  incr i; load fp_c$i
  magic::gencell sg13g2::$dev fp_d$i w $w l $l nf $nf
  select top cell
  puts "FP $dev $w $l $nf [box size]"
}}
quit -noprompt}
close $ms
if {[catch {exec -ignorestderr magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/$::env(PDK)/libs.tech/magic/ihp-sg13g2.magicrc $work/footprint.tcl 2>@1} mo]} { set mo $::errorInfo }
set fpd {}
foreach l [split $mo \n] {
    if {[regexp {^FP (\S+ \S+ \S+ \S+) (\S+) (\S+)\s*$} $l -> k bw bh]} { dict set fpd $k [list $bw $bh] }
}
foreach {x dev} {n sg13_hv_nmos p sg13_hv_pmos} {
    foreach k {{10 2 1} {10 2 4} {1 0.45 1}} {
        if {![dict exists $fpd "$dev $k"]} { fail "magic footprint of $dev $k missing (see $work/footprint.tcl)" }
    }
    lassign [dict get $fpd "$dev 10 2 1"] w1 h1
    lassign [dict get $fpd "$dev 10 2 4"] w4
    lassign [dict get $fpd "$dev 1 0.45 1"] ws hs
    set x0 [chk fp_${x}_x0 [expr {$w1 - 2.0}] 0.1 5]
    emit fp_${x}_x0 $x0 um "generator bbox width beyond nf*L (end diffusions, contacts[expr {$x eq "p" ? ", n-well" : ""}])"
    emit fp_${x}_px [chk fp_${x}_px [expr {($w4 - 8.0 - $x0)/3.0}] 0.05 5] um "extra width per further finger (shared diffusion)"
    emit fp_${x}_hy [chk fp_${x}_hy [expr {$h1 - 10.0}] 0.1 5] um "generator bbox height beyond W"
    if {abs($ws - 0.45 - $x0) > 0.02 || abs($hs - 1.0 - ($h1 - 10.0)) > 0.02} { fail "footprint model misses $dev 1/0.45: $ws x $hs" }
}

set f [open $out w]
puts $f "# devdata.tcl - GENERATED by sizing/devchar.tcl on [clock format [clock seconds] -format {%Y-%m-%d %H:%M}], do not edit."
puts $f "# IHP SG13G2 sg13_hv_nmos/pmos (cornerMOShv.lib), cap_cmim (cornerCAP.lib), ngspice; SI units."
puts $f "# pmos voltages are magnitudes. Keys contain parentheses: read them with \[set dev(vthn(tt,27))\], not \$dev(...)."
puts $f [join $lines \n]
close $f
puts "devchar: [llength $lines] values -> $out in [expr {([clock milliseconds]-$t0)/1000.0}] s"

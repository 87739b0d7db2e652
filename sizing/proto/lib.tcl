# Element v2 prototypes (issue 15): transistor-level netlists of the candidate
# elements and their word, with ideal clocks and bias sources (benches only).
#   B  one PMOS follower per element on the stored value; the search operand
#      buffered once per column (replica follower R driving the line sl);
#      the write loop (column write amplifier, auto-zeroed) stores F's offset
#   C  two small followers per element (Fa on the search line, Fb on the
#      stored value); the write loop stores the pair's offset with the value
#   C0 C written open loop (the write line carries the value; no offset stored)
# All three decide first (a clocked comparator on the two follower outputs),
# then use C1 when the search operand is the larger and C2 otherwise: the
# selected capacitor samples the larger operand in p1 (top on the word's
# virtual ground while the amplifier is in reset, so its offset is stored)
# and the smaller in p2; the other capacitor stays on vref.
# Sizes: the chosen candidate's come from sizing/sizes.tcl (v2_*); the others
# differ by the keys their candidate entry overrides.
namespace eval proto {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}
source [file join $proto::root scripts results.tcl]

# prototype sizes: sizes.tcl's v2_* keys (the sized design), then the
# candidate's overrides
proc proto::params {cand Sl} {
    array set S $Sl
    set P {}
    foreach k [array names S v2_*] { dict set P [string range $k 3 end] $S($k) }
    if {![dict size $P]} { error "sizes.tcl has no v2_* sizes (make sizing)" }
    dict set P c1_scale 1.0
    foreach k {vdd_V vref_V bias_vcn_V bias_vcp_V logic_n_w_um logic_p_w_um} { dict set P $k $S($k) }
    switch $cand {
        B  { dict set P cand B; dict set P loop 1 }
        C  { dict set P cand C; dict set P loop 1 }
        C0 { dict set P cand C; dict set P loop 0 }
        default { error "unknown candidate '$cand' (B C C0)" }
    }
    return $P
}
proc proto::m {name d g s b type W L {ng 1}} {
    return "X$name $d $g $s $b sg13_hv_$type w=[format %g $W]u l=[format %g $L]u ng=$ng m=1\n"
}
proc proto::c {name t b side} { return "X$name $t $b cap_cmim w=[format %g $side]u l=[format %g $side]u\n" }

# subcircuits shared by the candidates
proc proto::subckts {P} {
    dict with P {}
    set s ""
    # logic inverter at rated lengths (gate driven 0..3.3 V)
    append s ".subckt pinv a y vdd vss\n" [proto::m n y a vss vss nmos $logic_n_w_um $rated_ln_um] [proto::m p y a vdd vdd pmos $logic_p_w_um $rated_lp_um] ".ends\n"
    # comparator: static preamp (weak-inversion nmos pair, diode loads with a
    # cross-coupled share) and a clocked latch behind pmos switches (the
    # project's cmp, devices whose gate swings 0..3.3 V at rated L).
    # clk high: evaluate and hold; outp high when inp > inn; both low in reset.
    append s ".subckt pcmp inp inn clk clkb eqb vbn outp outn vdd vss\n"
    # static preamp at cmp_on_x times the reference (gating its tail on for the
    # decision kicked the shared bias line: its current then depended on the
    # previous search and decided 8 mV wrong)
    append s [proto::m pt ps vbn vss vss nmos [expr {$cmp_tail_w_um*$cmp_on_x}] $cmp_tail_l_um]
    append s [proto::m p1 xn inp ps vss nmos $cmp_in_w_um $cmp_in_l_um] [proto::m p2 xp inn ps vss nmos $cmp_in_w_um $cmp_in_l_um]
    append s [proto::m d1 xn xn vdd vdd pmos $cmp_ld_w_um $cmp_ld_l_um] [proto::m d2 xp xp vdd vdd pmos $cmp_ld_w_um $cmp_ld_l_um]
    append s [proto::m c1 xn xp vdd vdd pmos $cmp_lc_w_um $cmp_ld_l_um] [proto::m c2 xp xn vdd vdd pmos $cmp_lc_w_um $cmp_ld_l_um]
    append s [proto::m s1 ln clk xn vdd pmos $sw_w_small_um $rated_lp_um] [proto::m s2 lp clk xp vdd pmos $sw_w_small_um $rated_lp_um]
    # the latch holds its decision through the search (clk high): in the short
    # reset the weak preamp could not overwrite it, so its nodes are equalized
    # first (eqb low), then released 8 ns before clk rises so the preamp's
    # difference builds on them (equalized up to clk, the preamp's outputs were
    # shorted through s1, eq, s2 and the latch decided on its own mismatch:
    # wrong signs at full scale in half the Monte Carlo samples)
    append s [proto::m eq ln eqb lp vdd pmos $sw_w_small_um $rated_lp_um]
    append s [proto::m t1 t1 clk vss vss nmos $sw_w_small_um $rated_ln_um]
    append s [proto::m n1 ln lp t1 vss nmos $cmp_latch_w_um $cmp_latch_l_um] [proto::m n2 lp ln t1 vss nmos $cmp_latch_w_um $cmp_latch_l_um]
    append s [proto::m h t2 clkb vss vss nmos $cmp_hold_w_um $rated_ln_um] [proto::m t2 t2 clkb vdd vdd pmos $sw_w_small_um $rated_lp_um]
    append s [proto::m l1 ln lp t2 vdd pmos $cmp_latch_p_w_um $rated_lp_um] [proto::m l2 lp ln t2 vdd pmos $cmp_latch_p_w_um $rated_lp_um]
    append s [proto::m o1p outp ln t2 vdd pmos $logic_p_w_um $rated_lp_um] [proto::m o1n outp ln vss vss nmos $logic_n_w_um $rated_ln_um]
    append s [proto::m o2p outn lp t2 vdd pmos $logic_p_w_um $rated_lp_um] [proto::m o2n outn lp vss vss nmos $logic_n_w_um $rated_ln_um]
    append s ".ends\n"
    # word amplifier: telescopic OTA (inverting input vg, reference vr)
    append s ".subckt pota vg vr out vbn vcn vcp vdd vss\n"
    append s [proto::m t t vbn vss vss nmos $ota_tail_w_um $ota_tail_l_um]
    append s [proto::m 1 d1 vr t vss nmos $ota_in_w_um $ota_in_l_um] [proto::m 2 d2 vg t vss nmos $ota_in_w_um $ota_in_l_um]
    append s [proto::m 3 x1 vcn d1 vss nmos $ota_ncas_w_um $ota_ncas_l_um] [proto::m 4 out vcn d2 vss nmos $ota_ncas_w_um $ota_ncas_l_um]
    append s [proto::m 5 x1 vcp a1 vdd pmos $ota_pcas_w_um $ota_pcas_l_um] [proto::m 6 out vcp a2 vdd pmos $ota_pcas_w_um $ota_pcas_l_um]
    append s [proto::m 7 a1 x1 vdd vdd pmos $ota_pmir_w_um $ota_pmir_l_um] [proto::m 8 a2 x1 vdd vdd pmos $ota_pmir_w_um $ota_pmir_l_um]
    append s ".ends\n"
    # column write amplifier: folded cascode, one stage (it drives the write
    # line and the storage capacitor: one dominant pole, the loop through the
    # storage follower stable without compensation; a two-stage amplifier
    # slewed and rang). Input offset stored on caz: in auto-zero (az high) both
    # inputs sit on xz, the column's replica of the search follower (stiff), and
    # the loop closes through a replica of the storage follower (gate o2,
    # source xf) onto m, so o2 settles where a stored value would; then n2
    # takes xr and k takes xs. out = A (xr - xs): xs is the stored side.
    append s ".subckt pwamp xr xs xz out az azb wen wenb vbn vbp vcp vbx vdd vss\n"
    append s [proto::m t t vbn vss vss nmos $wa_tail_w_um $wa_tail_l_um]
    append s [proto::m 1 f1 n2 t vss nmos $wa_in_w_um $wa_in_l_um] [proto::m 2 f2 m t vss nmos $wa_in_w_um $wa_in_l_um]
    # folding current sources (a mirror of the follower bias, 2 x the tail's half) and pmos cascodes
    append s [proto::m s1 f1 vbp vdd vdd pmos [expr {$src_w_um*$wa_fold_x}] $src_l_um] [proto::m s2 f2 vbp vdd vdd pmos [expr {$src_w_um*$wa_fold_x}] $src_l_um]
    append s [proto::m c1 g1 vcp f1 vdd pmos $wa_cas_w_um 1] [proto::m c2 o2 vcp f2 vdd pmos $wa_cas_w_um 1]
    append s [proto::m n1 g1 g1 vss vss nmos $wa_ld_w_um $wa_ld_l_um] [proto::m n2 o2 g1 vss vss nmos $wa_ld_w_um $wa_ld_l_um]
    # both inputs through a capacitor (caz, caz2) released by twin switches:
    # their charge, and the charge shared when k and r move, cancel between
    # the two (one-sided, 2-5 mV were stored with the value, level-dependent)
    append s [proto::c caz m k $wa_caz_um] [proto::c caz2 n2 r $wa_caz_um]
    # inputs: xz in auto-zero, xr / xs while writing (pmos: follower levels)
    append s [proto::m kz k azb xz vdd pmos $sw_w_small_um $rated_lp_um] [proto::m ks k az xs vdd pmos $sw_w_small_um $rated_lp_um]
    append s [proto::m rz r azb xz vdd pmos $sw_w_small_um $rated_lp_um] [proto::m rr r az xr vdd pmos $sw_w_small_um $rated_lp_um]
    # auto-zero: n2 on xz, the loop closed through a replica storage follower (gate o2) onto m
    append s [proto::m ff vss o2 xf vdd pmos [expr {$fol_w_um*$wa_sense_x}] $fol_l_um] [proto::m if xf vbx vdd vdd pmos [expr {$src_w_um*$wa_sense_x}] $src_l_um]
    append s [proto::m fm m azb xf vdd pmos $wa_sw_w_um $rated_lp_um] [proto::m fn n2 azb xz vdd pmos $wa_sw_w_um $rated_lp_um]
    # output onto the write line only while writing (wen), else released
    append s [proto::m on out wen o2 vss nmos $wa_out_w_um $rated_ln_um] [proto::m op out wenb o2 vdd pmos $wa_out_w_um $rated_lp_um]
    append s ".ends\n"
    return $s
}
# one element. Ports: search side sa (C: gate of Fa; B: the column line sl),
# write line wl, sense lines xa xb, word signals we web seb, word virtual
# ground vg, vref, phases preb clk p1b p2b tz tzb, biases vbpw vbn vpre.
proc proto::element {P} {
    dict with P {}
    set s ".subckt pel sa wl xa xb we web seb vg vref preb bstb clk clkb eqb p1b p2b tz tzb vbpw vbn vpre vdd vss\n"
    # storage: switch, half-width dummy (gate web), Cs
    append s [proto::m sw wl we vs vss nmos $sw_w_um $sw_l_um] [proto::m sd vs web vs vss nmos $sd_w_um $sw_l_um]
    append s [proto::c cs vs vss $cs_side_um]
    # followers (n-well at VDD), bias sources gated by vbpw, precharge
    # the follower nodes are lifted at the start of a search by a weak pmos
    # from VDD (a few uA in saturation; from vpre it lacked headroom near the
    # top of the range and a rising operand was decided late): a wide precharge switch drove the
    # follower itself (gate at the operand) in strong inversion, a crowbar (~60 %
    # of the word's current); a boost source gated through the shared bias line
    # kicked that line and every follower's bias with it
    append s [proto::m fb vss vs fb vdd pmos $fol_w_um $fol_l_um] [proto::m ib fb vbpw vdd vdd pmos $src_w_um $src_l_um]
    append s [proto::m pfb fb bstb vdd vdd pmos $boost_w_um $boost_l_um]
    if {$cand eq "C"} {
        append s [proto::m fa vss sa fa vdd pmos $fol_w_um $fol_l_um] [proto::m ia fa vbpw vdd vdd pmos $src_w_um $src_l_um]
        append s [proto::m pfa fa bstb vdd vdd pmos $boost_w_um $boost_l_um]
        set A fa
        # sense: both follower outputs onto the column's sense lines
        append s [proto::m xa xa seb fa vdd pmos $sen_w_um $sen_l_um]
    } else {
        set A sa
    }
    append s [proto::m xb xb seb fb vdd pmos $sen_w_um $sen_l_um]
    # decision: q high when the search operand is the larger
    append s "Xcmp $A fb clk clkb eqb vbn q qb vdd vss pcmp\n"
    # bottom plates: precharged high (the followers only pull down), then two
    # series pmos per path (phase, decision)
    foreach b {b1 b2} { append s [proto::m p$b $b preb vpre vdd pmos $prep_w_um $pre_l_um] }
    foreach {n b src ph dec} [list 1a b1 $A p1b qb 1b b1 fb p2b qb 2b b2 fb p1b q 2a b2 $A p2b q] {
        append s [proto::m s${n}p $b $ph m$n vdd pmos $bot_w_um $bot_l_um] [proto::m s${n}d m$n $dec $src vdd pmos $bot_w_um $bot_l_um]
    }
    # tops: on vg when selected and tz (series), else on vref (parallel:
    # tzb before the decision, the other decision after it)
    foreach {t sel oth} {t1 q qb t2 qb q} {
        append s [proto::m g${t}a $t tz mg$t vss nmos $top_w_um $top_l_um] [proto::m g${t}b mg$t $sel vg vss nmos $top_w_um $top_l_um]
        append s [proto::m r${t}a $t tzb vref vss nmos $top_w_um $top_l_um] [proto::m r${t}b $t $oth vref vss nmos $top_w_um $top_l_um]
    }
    # c1_scale: 1, or the brief's planted fault (C1 +30 % against C2)
    append s [proto::c c1 t1 b1 [expr {$c12_side_um*$c1_scale}]] [proto::c c2 t2 b2 $c12_side_um]
    append s ".ends\n"
    return $s
}
# a word: four elements on one virtual ground, the amplifier, C3, reset; the
# follower bias gated per word (vbpw = vbp while en, VDD otherwise)
proc proto::word {P} {
    dict with P {}
    set s ".subckt pword sa0 sa1 sa2 sa3 wl0 wl1 wl2 wl3 xa0 xa1 xa2 xa3 xb0 xb1 xb2 xb3 we web seb out vref preb bstb clk clkb eqb p1b p2b tz tzb rst en enb vbp vbn vbc vcn vcp vpre vdd vss\n"
    append s [proto::m bgp vbpw enb vbp vdd pmos $sw_w_small_um $rated_lp_um] [proto::m bgu vbpw en vdd vdd pmos $sw_w_pull_um $rated_lp_um]
    for {set i 0} {$i < 4} {incr i} {
        append s "Xe$i sa$i wl$i xa$i xb$i we web seb vg vref preb bstb clk clkb eqb p1b p2b tz tzb vbpw vbc vpre vdd vss pel\n"
    }
    append s "Xo vg vref out vbn vcn vcp vdd vss pota\n"
    append s [proto::c c3 vg out $c3_side_um] [proto::m r vg rst out vss nmos $rst_w_um $top_l_um]
    append s ".ends\n"
    return $s
}
# column periphery (per column, shared by the words): the write amplifier
# (loop candidates), and for B the search line's replica follower and its
# precharge. sa = search operand from outside (C: the line itself).
proc proto::column {P} {
    dict with P {}
    set s ".subckt pcol sa sl wl xa xb az azb wen wenb preb vbp vbw vbx vcp vpark vpre vdd vss\n"
    if {$cand eq "B"} {
        append s [proto::m r vss sa sl vdd pmos $col_fol_w_um $col_fol_l_um] [proto::m ir sl vbp vdd vdd pmos [expr {$src_w_um*$col_bias_x}] $src_l_um]
        # lifted at the search start by a weak pmos (as the element's followers)
        append s [proto::m pr sl preb vdd vdd pmos [expr {$boost_w_um*$col_bias_x}] $boost_l_um]
        set xr sl; set xz sl
    } else {
        append s "Rsl sa sl 1\n"
        set xr xa; set xz xz
        # the write amplifier's auto-zero level: a replica of the element's
        # followers at wa_sense_x times their current and width (the same
        # density: the same level), biased while writing only (vbx)
        if {$loop} {
            append s [proto::m rz vss sa xz vdd pmos [expr {$fol_w_um*$wa_sense_x}] $fol_l_um]
            append s [proto::m iz xz vbx vdd vdd pmos [expr {$src_w_um*$wa_sense_x}] $src_l_um]
        }
    }
    if {$loop} {
        append s "Xw $xr xb $xz wl az azb wen wenb vbw vbxp vcp vbx vdd vss pwamp\n"
        # the folding sources' bias: vbp while writing, VDD otherwise (gated like vbx)
        append s "Rbxp vbx vbxp 1\n"
        # the write line parked between writes (switch Vgs <= -0.6 V in hold)
        append s [proto::m pk wl wenb vpark vss nmos $sw_w_pull_um $rated_ln_um]
    }
    append s ".ends\n"
    return $s
}

# ---- benches ------------------------------------------------------------------
# search timing (ns from the search start): precharge (preb, with p1b and p2b
# low so the plates precharge through their paths), the followers settle, the
# comparator decides (clk), p1 puts the selected plate on the larger operand,
# tz moves its top from vref to vg (amplifier still in reset), rst falls (the
# sample), p1 opens, p2 puts the plate on the smaller operand (integrate)
proc proto::timing {P} {
    dict with P {}
    set t [dict create pre0 0.5 pre1 11.5 dec $t_dec_ns]
    dict set t p1 [expr {$t_dec_ns + 1.5}]
    dict set t tz [expr {[dict get $t p1] + $t_bot_ns}]
    # the sample is the reset's release: from then on the output follows the
    # selected plate, whose moves between the phases (the switches' charge as
    # p1 opens and p2 closes) are intermediate; only its level at the release
    # (the larger follower, still connected) and at the read (the smaller)
    # count. p1 stays 5 ns after the release, so the plate is back on the
    # follower after the release's own charge; the output is read before p2
    # opens.
    dict set t rr [expr {[dict get $t tz] + $t_vg_ns}]
    dict set t p1e [expr {[dict get $t rr] + 5.0}]
    dict set t p2 [expr {[dict get $t p1e] + 1.0}]
    dict set t end [expr {[dict get $t p2] + $t_int_ns}]
    dict set t T $t_search_ns
    return $t
}
# piecewise-linear source from a start level and {t v} steps (edge tr ns)
proc proto::pwl {name node v0 steps {tr0 0.5}} {
    set s "$name $node 0 pwl(0 $v0"; set cur $v0; set last 0
    foreach {t v tr} [lsort -stride 3 -real -index 0 $steps] {
        if {$tr == 0.5} { set tr $tr0 }
        if {$v == $cur} continue
        if {$t < $last + 0.01} { set t [expr {$last + 0.01}] }
        append s " ${t}n $cur [expr {$t+$tr}]n $v"
        set cur $v; set last [expr {$t+$tr}]
    }
    return "$s)\n"
}
# the program: {write {v0 v1 v2 v3}} {search {a0 a1 a2 a3}} {idle ns}; returns
# dict: signals (name -> {v0 steps}), marks (list of per-search sample times),
# tend. One word; operands per column.
proc proto::program {P prog} {
    dict with P {}
    set V $vdd_V
    set tm [proto::timing $P]
    # start levels: between searches, not writing
    array set lvl [list preb $V bstb $V clk 0 clkb $V eqb 0 p1b $V p2b $V tz 0 tzb $V rst $V en $V enb 0 \
        az 0 azb $V wen 0 wenb $V we 0 web $V seb $V vbw 0]
    foreach n [array names lvl] { set sig($n) {} }
    for {set i 0} {$i < 4} {incr i} { set lvl(sa$i) 0.9; set sig(sa$i) {}; set lvl(wlv$i) $park_V; set sig(wlv$i) {} }
    array set start [array get lvl]
    set t 5.0; set marks {}
    proc ::proto::_set {n tt v {tr 0.5}} { upvar sig sig; lappend sig($n) $tt $v $tr }
    foreach op $prog {
        lassign $op kind arg
        switch $kind {
            idle { set t [expr {$t + $arg}] }
            park {
                # no search running: follower biases gated off, phases parked
                _set en $t 0; _set enb $t $V
                lappend marks [list idle [expr {$t + $arg/2.0}] [expr {$t + $arg}]]
                set t [expr {$t + $arg}]
            }
            write {
                # operands on the search lines (C: Fa's gate; B: R's gate), the
                # write amplifier auto-zeroes, then drives the write line
                for {set i 0} {$i < 4} {incr i} { _set sa$i $t [lindex $arg $i]; _set wlv$i $t [lindex $arg $i] }
                _set en $t $V; _set enb $t 0; _set vbw $t $vbw_V
                _set seb [expr {$t+20}] 0; _set az [expr {$t+20}] $V; _set azb [expr {$t+20}] 0
                set ta [expr {$t + 20 + $t_az_ns}]
                # the write line and the storage node follow the amplifier from
                # the start: the auto-zero loop (replica follower) puts them
                # where the value belongs, the element's loop then trims it
                _set wen [expr {$t+30}] $V; _set wenb [expr {$t+30}] 0
                _set we [expr {$t+32}] $V; _set web [expr {$t+32}] 0
                _set az $ta 0; _set azb $ta $V
                set te [expr {$ta + 5 + $t_wr_ns}]
                # write enable falls with a 2 ns edge (its pedestal), then the
                # dummy takes the charge back
                _set we $te 0 2.0; _set web $te $V 2.0
                _set wen [expr {$te+5}] 0; _set wenb [expr {$te+5}] $V; _set seb [expr {$te+5}] $V
                _set vbw [expr {$te+6}] 0
                for {set i 0} {$i < 4} {incr i} { _set wlv$i [expr {$te+5}] $park_V }
                lappend marks [list write [expr {$te - 1}]]
                set t [expr {$te + 20}]
            }
            search {
                set ts $t
                for {set i 0} {$i < 4} {incr i} { _set sa$i [expr {$ts - 2}] [lindex $arg $i] }
                _set en $ts $V; _set enb $ts 0
                set g(pre0) [expr {$ts + [dict get $tm pre0]}]; set g(pre1) [expr {$ts + [dict get $tm pre1]}]
                _set preb $g(pre0) 0 2.0; _set preb $g(pre1) $V 2.0
                # the follower nodes' lift: with the precharge, and t_bst_ns as p2
                # closes (its switch's gate pulls the plate and the smaller
                # follower down, which the bias current alone restores slowly)
                _set bstb $g(pre0) 0 2.0; _set bstb $g(pre1) $V 2.0
                if {$t_bst_ns > 0} {
                    _set bstb [expr {$ts + [dict get $tm p2]}] 0; _set bstb [expr {$ts + [dict get $tm p2] + $t_bst_ns}] $V
                }
                set td [expr {$ts + [dict get $tm dec]}]
                _set eqb [expr {$td - $t_eq_ns}] $V
                _set clk $td $V; _set clkb $td 0
                _set p1b [expr {$ts + [dict get $tm p1]}] 0
                set tz [expr {$ts + [dict get $tm tz]}]
                _set tzb [expr {$tz - 0.3}] 0; _set tz [expr {$tz + 0.3}] $V
                set trr [expr {$ts + [dict get $tm rr]}]
                _set rst $trr 0
                _set p1b [expr {$ts + [dict get $tm p1e]}] $V 2.0
                _set p2b [expr {$ts + [dict get $tm p2]}] 0 2.0
                set te [expr {$ts + [dict get $tm end]}]
                set tn [expr {$ts + [dict get $tm T]}]
                # p2 opens after the read (the WTA's window): the output holds
                _set p2b [expr {$te + 0.5}] $V 2.0
                # the next search's reset: tops back to vref, rst, clk low
                _set tz [expr {$tn - 3.5}] 0; _set tzb [expr {$tn - 3}] $V
                _set rst [expr {$tn - 3}] $V
                _set clk [expr {$tn - 2.5}] 0; _set clkb [expr {$tn - 2.5}] $V; _set eqb [expr {$tn - 2.0}] 0
                lappend marks [list search [expr {$trr - 0.5}] [expr {$te - 0.3}] [expr {$te - 20.3}] $ts $tn [expr {$te - 0.3}]]
                set t $tn
            }
            default { error "program: unknown op $kind" }
        }
    }
    set out {}
    foreach n [array names sig] { dict set out $n [list $start($n) $sig($n)] }
    return [dict create signals $out marks $marks tend [expr {$t + 5}]]
}
# word-level phase nets (driven through logic buffers in the current benches)
set proto::phases {preb bstb clk clkb eqb p1b p2b tz tzb rst en enb}
# one deck: the word, its four columns, ideal biases; corner dict c (bench_lib);
# nsamp > 0: Monte Carlo samples (mismatch libraries), fixed seed
proc proto::deck {P c prog resfile {drivers 0} {nsamp 0} {seed 1} {nwords 1} {tmax 0.5n} {preset {}}} {
    dict with P {}
    set V $vdd_V
    set pr [proto::program $P $prog]
    set d [bench::header $c "element v2 prototype $cand (loop $loop)"]
    # 1 TOhm from every node to ground: the operating point has floating nodes
    # (storage, sense lines, the idle write amplifier) and fails without it;
    # 1 pA/V moves a stored value by < 10 uV in the benches' few us
    append d ".option rshunt=1e12\n"
    append d [proto::subckts $P] [proto::element $P] [proto::word $P] [proto::column $P]
    # the columns' supplies apart: shared by eight words
    append d "vddc vddc 0 $V\nvprec vprec 0 $vpre_V\n"
    append d "vdd vdd 0 $V\nvref vref 0 $vref_V\nvcn vcn 0 $bias_vcn_V\nvcp vcp 0 $bias_vcp_V\nvpre vpre 0 $vpre_V\nvpark vpark 0 $park_V\n"
    # the bias references from their own supply (shared by eight words: the
    # current figures add their share, /8, not the whole)
    append d "vddb vddb 0 $V\n"
    append d "ibp vbp 0 $fol_i_A\n" [proto::m dbp vbp vbp vddb vdd pmos $src_w_um $src_l_um]
    append d "ibn vddb vbn $ota_i_A\n" [proto::m dbn vbn vbn 0 0 nmos $ota_tail_w_um $ota_tail_l_um]
    append d "ibc vddb vbc $cmp_i_A\n" [proto::m dbc vbc vbc 0 0 nmos $cmp_tail_w_um $cmp_tail_l_um]
    append d "bwb vdd vbw i = $wa_i_A*v(wg)/$V\nbvbx vbx 0 v = v(wg)/$V*v(vbp) + (1-v(wg)/$V)*$V\n" [proto::m dbw vbw vbw 0 0 nmos $wa_tail_w_um $wa_tail_l_um]
    set sigs [dict get $pr signals]
    foreach n [dict keys $sigs] {
        lassign [dict get $sigs $n] v0 steps
        if {[string match wlv* $n]} { if {!$loop} { append d [proto::pwl v$n wl[string range $n 3 end] $v0 $steps] }; continue }
        if {[string match sa* $n]} { append d [proto::pwl v$n $n $v0 $steps 1.0]; continue }
        if {$n eq "vbw"} { append d [proto::pwl vwg wg $v0 $steps]; continue }
        if {$drivers && $n in $proto::phases} {
            append d [proto::pwl v$n ${n}_i $v0 $steps]
        } else {
            append d [proto::pwl v$n $n $v0 $steps]
        }
    }
    if {$drivers} {
        append d "vddd vddd 0 $V\n.subckt phdrv in out vdd vss\n"
        append d [proto::m n1 m in vss vss nmos $logic_n_w_um $rated_ln_um] [proto::m p1 m in vdd vdd pmos $logic_p_w_um $rated_lp_um]
        append d [proto::m n2 out m vss vss nmos $logic_n_w_um $rated_ln_um] [proto::m p2 out m vdd vdd pmos $logic_p_w_um $rated_lp_um] ".ends\n"
        foreach n $proto::phases { append d "xdrv_$n ${n}_i $n vddd 0 phdrv\n" }
    }
    for {set i 0} {$i < 4} {incr i} {
        append d "xc$i sa$i sl$i wl$i xa$i xb$i az azb wen wenb preb vbp vbw vbx vcp vpark vprec vddc 0 pcol\n"
    }
    for {set w 0} {$w < $nwords} {incr w} {
        set o [expr {$w == 0 ? "out" : "out$w"}]
        set wn [expr {$w == 0 ? "" : $w}]
        append d "xw$wn sl0 sl1 sl2 sl3 wl0 wl1 wl2 wl3 xa0 xa1 xa2 xa3 xb0 xb1 xb2 xb3 we$wn web$wn seb$wn $o vref preb bstb clk clkb eqb p1b p2b tz tzb rst en enb vbp vbn vbc vcn vcp vpre vdd 0 pword\n"
    }
    for {set w 1} {$w < $nwords} {incr w} { append d "vwe$w we$w 0 0\nvweb$w web$w 0 $V\nvseb$w seb$w 0 $V\n" }
    # preset stored values (decks without a write): {word {v0 v1 v2 v3} ...}
    set ic {}
    foreach {w vals} $preset {
        set wn [expr {$w == 0 ? "" : $w}]
        for {set i 0} {$i < 4} {incr i} { lappend ic "v(xw$wn.xe$i.vs)=[lindex $vals $i]" }
    }
    if {[llength $ic]} { append d ".ic [join $ic]\n" }
    append d ".control\nset num_threads=1\nset noaskquit\n"
    if {$nsamp > 0} { append d "setseed $seed\n" }
    append d "let s = 0\nwhile s < [expr {max($nsamp,1)}]\n"
    if {$nsamp > 0} { append d "  reset\n" }
    append d "  tran 0.1n [format %.2f [dict get $pr tend]]n 0 $tmax\n"
    append d "  let itot = -vdd#branch - vpre#branch + (-vddc#branch - vprec#branch)/8\n"
    append d "  let idrv = [expr {$drivers ? "-vddd#branch" : "0*vdd#branch"}]\n"
    set k 0
    foreach mk [dict get $pr marks] {
        if {[lindex $mk 0] eq "search"} {
            lassign $mk - t0 t1 tm ts tn tl
            set outs {}
            for {set w 0} {$w < $nwords} {incr w} {
                set o [expr {$w == 0 ? "out" : "out$w"}]
                append d "  meas tran a${k}_$w find v($o) at=[format %.2f $t0]n\n  meas tran b${k}_$w find v($o) at=[format %.2f $t1]n\n  meas tran m${k}_$w find v($o) at=[format %.2f $tm]n\n  meas tran e${k}_$w find v($o) at=[format %.2f $tl]n\n"
                lappend outs "\$&a${k}_$w \$&b${k}_$w \$&m${k}_$w \$&e${k}_$w"
            }
            append d "  meas tran i$k avg itot from=[format %.2f $ts]n to=[format %.2f $tn]n\n  meas tran d$k avg idrv from=[format %.2f $ts]n to=[format %.2f $tn]n\n"
            append d "  echo \"\$&s S $k \$&i$k \$&d$k [join $outs { }]\" >> $resfile\n"
        } elseif {[lindex $mk 0] eq "idle"} {
            lassign $mk - t0 t1
            append d "  meas tran i$k avg itot from=[format %.2f $t0]n to=[format %.2f $t1]n\n  meas tran d$k avg idrv from=[format %.2f $t0]n to=[format %.2f $t1]n\n"
            append d "  echo \"\$&s I $k \$&i$k \$&d$k\" >> $resfile\n"
        } else {
            lassign $mk - te
            set es {}
            for {set i 0} {$i < 4} {incr i} {
                set an [expr {$cand eq "C" ? "xw.xe$i.fa" : "sl$i"}]
                append d "  meas tran e${k}_$i find v($an) at=[format %.2f $te]n\n  meas tran f${k}_$i find v(xw.xe$i.fb) at=[format %.2f $te]n\n"
                append d "  meas tran v${k}_$i find v(xw.xe$i.vs) at=[format %.2f $te]n\n  meas tran h${k}_$i find v(xw.xe$i.vs) at=[format %.2f [expr {$te+18}]]n\n"
                lappend es "\$&e${k}_$i \$&f${k}_$i \$&v${k}_$i \$&h${k}_$i"
            }
            append d "  echo \"\$&s W $k [join $es { }]\" >> $resfile\n"
        }
        incr k
    }
    append d "  destroy all\n  let s = s + 1\nend\nquit\n.endc\n.end\n"
    return $d
}

# ---- floor plan ---------------------------------------------------------------
# the lines of a subckt of a netlist text
proc proto::sublines {net cell} {
    set in 0; set out {}
    foreach line [split $net \n] {
        if {[regexp "^\\.subckt $cell " $line]} { set in 1; continue }
        if {!$in} continue
        if {[string match .ends* $line]} break
        lappend out $line
    }
    return $out
}
# device outlines (kit generator outline, no gap: devdata fp_* in dev) of a
# subckt, recursing into its p* subcircuits; MiM w*l of its caps; MOS count
proc proto::outline {net cell dev} {
    set sum 0
    foreach line [proto::sublines $net $cell] {
        if {[regexp {sg13_hv_(n|p)mos w=([0-9.e+-]+)u l=([0-9.e+-]+)u ng=([0-9]+)} $line -> x w l ng]} {
            set nf [expr {max($ng, int(ceil($w/10.0 - 1e-9)))}]
            set sum [expr {$sum + ($nf*$l + [dict get $dev fp_${x}_x0] + ($nf-1)*[dict get $dev fp_${x}_px])*($w/$nf + [dict get $dev fp_${x}_hy])}]
        } elseif {[regexp {^X\S+ .* (p[a-z]+)$} $line -> sub]} { set sum [expr {$sum + [proto::outline $net $sub $dev]}] }
    }
    return $sum
}
proc proto::mim {net cell} {
    set sum 0
    foreach line [proto::sublines $net $cell] {
        if {[regexp {cap_cmim w=([0-9.e+-]+)u l=([0-9.e+-]+)u} $line -> w l]} { set sum [expr {$sum + $w*$l}] }
    }
    return $sum
}
proc proto::ndev {net cell} {
    set n 0
    foreach line [proto::sublines $net $cell] {
        if {[regexp {sg13_hv_} $line]} { incr n } elseif {[regexp {^X\S+ .* (p[a-z]+)$} $line -> sub]} { incr n [proto::ndev $net $sub] }
    }
    return $n
}
# the netlist text of a candidate's cells
proc proto::netlist {P} { return "[proto::subckts $P][proto::element $P][proto::word $P][proto::column $P]" }
# element floor plan: device rows at the drawn rows' packing rp, MiM at mp, the
# capacitors over the rows (the larger of the two)
proc proto::floorplan {dev_um2 mim_um2 rp mp} { expr {max($dev_um2/$rp, $mim_um2/$mp)} }

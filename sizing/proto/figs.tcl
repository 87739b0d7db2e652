# Element v2 prototypes: the figures, computed from the rows the decks echo
# (sizing/proto/lib.tcl proto::deck). Pure procs, no simulation: run.tcl and
# tests/unit/proto.test use them.
#   row  W: s W k {fa fb vs_end vs_after} x 4 elements (a write)
#        S: s S k i_avg i_drv {before_reset read end_minus_20ns end} x words (a search):
#           before the reset's release, the read at the integrate phase's end,
#           and its last 20 ns (settling)
#        I: s I k i_avg i_drv (idle)
namespace eval proto {
    # operand grid of the transfer (V), pairs 10 mV apart (both orders)
    variable grid {0.3 0.6 0.9 1.2 1.5}
    variable near {{0.3 0.31} {0.9 0.91} {1.49 1.5}}
    # Monte Carlo word: stored vector, then searches (the first an exact match)
    variable mcword {0.5 1.1 0.7 1.3}
    variable mcsearch {{0.5 1.1 0.7 1.3} {0.52 1.08 0.72 1.28} {0.6 1.0 0.8 1.2} {0.8 0.8 1.0 1.0}}
}
proc proto::num {x what} {
    if {![string is double -strict $x]} { error "$what: '$x' is not a number" }
    return $x
}
proc proto::l1 {a b} { set s 0; foreach x $a y $b { set s [expr {$s + abs($x-$y)}] }; return $s }
# stored values of the transfer decks and the search operands of each
proc proto::transfer_plan {} {
    variable grid; variable near
    set plan {}
    foreach vb [concat $grid {0.31 0.91 1.49}] {
        set vas {}
        if {$vb in $grid} { set vas $grid }
        foreach pr $near { lassign $pr x y
            if {$vb == $x} { lappend vas $y } elseif {$vb == $y} { lappend vas $x } }
        # |d| = 0 and 10 mV (below the stored value at the top of the range)
        lappend vas $vb [expr {$vb >= 1.495 ? $vb - 0.01 : $vb + 0.01}]
        lappend plan $vb $vas
    }
    return $plan
}
# transfer figures from {vb vas rows ...}: gain (V/V, line over the grid), nl_pct,
# asym_mV (input-referred: every pair present in both orders), step10_mV (the
# smallest output step from |d| = 0 to 10 mV, input-referred), offset_mV (the
# largest |d| = 0 reading), settle_mV (largest change over the last 20 ns),
# pedestal_mV and wloop_mV (writes)
proc proto::transfer_calc {decks} {
    variable grid
    set pts {}; set ped 0; set wl 0; set settle 0
    foreach {vb vas rows} $decks {
        set ws [lsearch -all -inline -index 1 $rows W]; set ss [lsearch -all -inline -index 1 $rows S]
        if {[llength $ws] != 1 || [llength $ss] != [llength $vas]} { error "stored $vb: [llength $ws] writes, [llength $ss] of [llength $vas] searches" }
        foreach {e f vw vh} [lrange [lindex $ws 0] 3 end] {
            set wl [expr {max($wl, abs([num $e W]-[num $f W]))}]
            set ped [expr {max($ped, abs([num $vh W]-[num $vw W]))}]
        }
        foreach r $ss va $vas {
            lassign $r - - k i dd a b m e
            set o [expr {[num $b S]-[num $a S]}]
            set settle [expr {max($settle, abs([num $e S]-[num $m S]))}]
            lappend pts [list $va $vb $o]
        }
    }
    # the grid's pairs once each (the |d| = 0 search repeats a grid point)
    set xs {}; set ys {}; set seen {}
    foreach p $pts { lassign $p va vb o
        if {$va in $grid && $vb in $grid && ![dict exists $seen $va,$vb]} { dict set seen $va,$vb 1; lappend xs [expr {abs($va-$vb)}]; lappend ys $o } }
    if {[llength $xs] < 3} { error "transfer: [llength $xs] grid points" }
    lassign [proto::fit $xs $ys] g ic dev
    if {$g <= 0} { error "transfer: gain $g <= 0 (a sign inverted?)" }
    set nl [expr {100.0*$dev/($g*1.2)}]
    # asymmetry over every pair present in both orders; apart: on the grid
    # (C1/C2 and the stored value's errors) and 10 mV apart (the decision's)
    set asym 0; set npair 0; set afs 0; set anear 0
    foreach p $pts { lassign $p va vb o
        foreach q $pts { lassign $q va2 vb2 o2
            if {$va2 == $vb && $vb2 == $va && $va != $vb} {
                set x [expr {abs($o-$o2)/$g}]
                set asym [expr {max($asym, $x)}]; incr npair
                if {abs(abs($va-$vb)-0.01) < 1e-6} { set anear [expr {max($anear, $x)}] } else { set afs [expr {max($afs, $x)}] }
            } } }
    if {!$npair} { error "transfer: no pair in both orders" }
    set step ""; set off 0
    foreach p $pts { lassign $p va vb o
        if {$va == $vb} {
            set off [expr {max($off, abs($o))}]
            foreach q $pts { lassign $q va2 vb2 o2
                if {$vb2 == $vb && abs(abs($va2-$vb)-0.01) < 1e-6} {
                    set st [expr {($o2-$o)/$g}]
                    set step [expr {$step eq "" ? $st : min($step, $st)}] } }
        }
    }
    if {$step eq ""} { error "transfer: no 10 mV step" }
    dict create gain $g nl_pct $nl asym_mV [expr {$asym*1e3}] asym_grid_mV [expr {$afs*1e3}] asym_10mV_mV [expr {$anear*1e3}] \
        step10_mV [expr {$step*1e3}] offset_mV [expr {$off*1e3}] \
        settle_mV [expr {$settle*1e3}] pedestal_mV [expr {$ped*1e3}] wloop_mV [expr {$wl*1e3}]
}
# least squares {slope intercept maxdev}
proc proto::fit {xs ys} {
    set n [llength $xs]; set sx 0; set sy 0; set sxx 0; set sxy 0
    foreach x $xs y $ys { set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}] }
    set sl [expr {($n*$sxy-$sx*$sy)/($n*$sxx-$sx*$sx)}]
    set ic [expr {($sy-$sl*$sx)/$n}]
    set d 0; foreach x $xs y $ys { set d [expr {max($d, abs($y-$ic-$sl*$x))}] }
    list $sl $ic $d
}
# current: rows of each pattern deck (three searches, the last averaged; the
# first deck also parked: idle); ibias = the bias references' share (A).
# i_word_uA = the worst pattern, i_idle_uA, i_drv_uA (drivers of the worst)
proc proto::current_calc {rowsets ibias} {
    set worst ""; set idle ""; set drv 0
    foreach rows $rowsets {
        set ss [lsearch -all -inline -index 1 $rows S]
        if {[llength $ss] != 3} { error "current: [llength $ss] of 3 searches" }
        lassign [lindex $ss end] - - k i dd
        set tot [expr {[num $i S] + [num $dd S] + $ibias}]
        if {$worst eq "" || $tot > $worst} { set worst $tot; set drv $dd }
        set id [lsearch -inline -index 1 $rows I]
        if {$id ne ""} { lassign $id - - k i dd; set idle [expr {[num $i I] + [num $dd I] + $ibias}] }
    }
    if {$idle eq ""} { error "current: no idle row" }
    dict create i_word_uA [expr {$worst*1e6}] i_idle_uA [expr {$idle*1e6}] i_drv_uA [expr {$drv*1e6}]
}
# coupling: the exact-match word (word 0) beside seven far words and beside
# seven exact words, last search of each; g = gain. exact_far_mV = its reading
# beside the far words (the issue's criterion: below 5 mV), couple_mV = what
# the far words move it by (the difference)
proc proto::coupling_calc {far same g} {
    foreach kind {far same} {
        set rows [lsearch -all -inline -index 1 [set $kind] S]
        if {![llength $rows]} { error "coupling: no search in the $kind deck" }
        lassign [lindex $rows end] - - k i dd a b m
        set r($kind) [expr {([num $b S]-[num $a S])/$g}]
    }
    dict create couple_mV [expr {abs($r(far)-$r(same))*1e3}] exact_far_mV [expr {$r(far)*1e3}] exact_same_mV [expr {$r(same)*1e3}]
}
# Monte Carlo program (see run.tcl): per sample four writes of element 0 with
# a search each way (full scale 0.3/1.5 and 0.9/0.91, each against its own
# |d| = 0), then the word vector and its searches
proc proto::mc_prog {} {
    variable mcword; variable mcsearch
    set p {}
    foreach {st sv} {1.5 0.3  0.3 1.5  0.91 0.9  0.9 0.91} {
        lappend p [list write [list $st 0.9 0.9 0.9]] [list search [list $sv 0.9 0.9 0.9]] [list search [list $st 0.9 0.9 0.9]]
    }
    lappend p [list write $mcword]
    foreach v $mcsearch { lappend p [list search $v] }
    return $p
}
# Monte Carlo figures from the rows of all chunks: asym_mV (worst over the
# samples), step10_min_mV (against the |d| = 0 reading at the same level), per
# search vector of the word the spread over the samples and the mean, the
# worst vector's: l1_sigma_mV (mismatch), l1_mean_mV (systematic), l1_sigma_mV / l1_mean_mV / l1_err_mV (word L1
# reading minus its exact-match reading minus the expected L1), n samples
proc proto::mc_calc {rows g} {
    variable mcword; variable mcsearch
    set asym 0; set afs 0; set anear 0; set stepmin ""; set errs {}
    set bys {}
    foreach r [lsearch -all -inline -index 1 $rows S] {
        lassign $r s - k i dd a b m
        dict lappend bys $s [expr {([num $b S]-[num $a S])/$g}]
    }
    set want [expr {8 + [llength $mcsearch]}]
    dict for {s os} $bys {
        if {[llength $os] != $want} { error "mc sample $s: [llength $os] of $want searches" }
        lassign $os fs1 z1 fs2 z2 n1 z3 n2 z4
        set ws [lrange $os 8 end]
        # asymmetry as the spec row defines it: |out(Va,Vb) - out(Vb,Va)|, the
        # word's other elements the same in both (each against its own |d| = 0
        # would add the zero's level dependence, which is not asymmetry)
        set asym [expr {max($asym, abs($fs1-$fs2), abs($n1-$n2))}]
        set afs [expr {max($afs, abs($fs1-$fs2))}]; set anear [expr {max($anear, abs($n1-$n2))}]
        foreach st [list [expr {$n1-$z3}] [expr {$n2-$z4}]] { set stepmin [expr {$stepmin eq "" ? $st : min($stepmin, $st)}] }
        set j 0
        foreach w [lrange $ws 1 end] v [lrange $mcsearch 1 end] {
            dict lappend errs $j [expr {$w - [lindex $ws 0] - [l1 $v $mcword]}]
            incr j
        }
    }
    # per search vector: the spread over the samples (mismatch) and the mean
    # (systematic: gain, compression); the figures are the worst vector's
    set sig 0; set mean 0; set worst 0
    dict for {j es} $errs {
        set n [llength $es]
        if {$n < 2} { error "mc: $n samples of vector $j" }
        set mu [expr {[tcl::mathop::+ {*}$es]/$n}]
        set var 0; foreach e $es { set var [expr {$var + ($e-$mu)**2}]; set worst [expr {max($worst, abs($e))}] }
        set sig [expr {max($sig, sqrt($var/($n-1)))}]
        if {abs($mu) > abs($mean)} { set mean $mu }
    }
    dict create asym_mV [expr {$asym*1e3}] asym_fs_mV [expr {$afs*1e3}] asym_10mV_mV [expr {$anear*1e3}] step10_min_mV [expr {$stepmin*1e3}] \
        l1_sigma_mV [expr {$sig*1e3}] l1_mean_mV [expr {$mean*1e3}] l1_err_mV [expr {$worst*1e3}] \
        samples [dict size $bys]
}
# the independent check's verdict: measured / reference within [lo, hi]
# (a missing figure fails)
proc proto::ratio_ok {meas ref lo hi} {
    if {![string is double -strict $meas] || ![string is double -strict $ref] || $ref == 0} { return 0 }
    set r [expr {double($meas)/$ref}]
    expr {$r >= $lo && $r <= $hi}
}
# a planted fault is caught when its figure exceeds the row's limit (strictly)
proc proto::caught {fig limit} { expr {[string is double -strict $fig] && $fig > $limit} }

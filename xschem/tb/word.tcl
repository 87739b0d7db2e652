# Benches of the word's charge-summed L1 (word_l1, no WTA), ngspice fallback
# runner. One deck template; a point is a search vector and one stored
# vector (a word sees (search, stored_w)), applied by altering the eight
# operand sources. Phases, supplies and bias references: bench_lib.
#
# word_l1: points from tests/cases (cases.tcl), every word of every case vs
#   the case's search vector (identical pairs simulated once); -points all:
#   every case, otherwise the CI subset. Output = out at the end of the
#   integrate phase minus out 0.5 ns before the reset switch opens (as in
#   absdiff). Figures: l1_gain, l1_offset_mV (line fitted over the words with
#   expected L1 <= 1.2 V), l1_err_mV (worst |out - line| over those words,
#   input-referred), l1_clip_V (largest expected L1 up to which every point
#   stays within 5 mV of the line beyond the in-range error l1_err_mV,
#   input-referred; l1_clip_strict_V: within 5 mV of the line, no band).
# word_current: back-to-back search cycles of period sample + integrate +
#   WTA (190 ns, the decision budget's cycle); supply current
#   -i(vdd) - i(vpre) averaged over the second cycle (precharge charge
#   included: vpre stands for a regulator from VDD). The bench's two bias
#   reference currents (ibp into the follower-bias diode, ibn into the OTA
#   tail diode) are bias generation shared by the 8 words of the array: they
#   are subtracted and 1/8 of them is added back (i_word = i_meas - Iref +
#   Iref/8). Figure i_word_uA = the worst of the operand patterns.
# Planted fault fol_bias_x3: the follower current sources (slice xia, xib)
# W x 3, i.e. 3x the follower current: must fail the current row.
source [file join $::root scripts cases.tcl]
dict set bench::faults fol_bias_x3 {{slice xia w 3.0} {slice xib w 3.0}}

# words sharing the bias generation (array geometry)
set tb::word_nwords 8
# largest L1 in the fit (the winner's range) and the clipping tolerance (V)
set tb::word_fit_max 1.2
set tb::word_clip_tol 0.005
# current patterns: name {search stored}
set tb::word_ipatterns {
    mid   {{0.9 0.9 0.9 0.9} {1.05 0.75 1.05 0.75}}
    low   {{0.3 0.3 0.3 0.3} {0.3 0.3 0.3 0.3}}
    far   {{0.3 0.3 0.3 0.3} {1.5 1.5 1.5 1.5}}
    high  {{1.5 1.5 1.5 1.5} {1.5 1.5 1.5 1.5}}
}

# search cycle (ns): sample + integrate + WTA decide
proc tb::word_period {Sl} {
    array set S $Sl
    expr {round(($S(t_sample_s) + $S(t_int_s) + $S(t_wta_s))*1e9)}
}
# periodic phases for back-to-back searches: bench::clocks' edges in every
# cycle; p2 held through the WTA window, then p2 falls, then rst and p1 rise
# for the next search (break before make)
proc tb::word_clocks {Sl T} {
    array set S $Sl
    set p [bench::phases $Sl]; set V $S(vdd_V)
    foreach k {pre0 pre1 rst p1 clk0 clk1 p2a} { set $k [dict get $p $k] }
    set p2e [expr {$T-2.5}]; set r1 [expr {$T-1.0}]
    set s ""
    # name node v0 v1 t0 t1 edge: v0 before t0, v1 from t0 to t1, v0 after
    foreach {n node v0 v1 t0 t1 tr} [list \
        vrst rst $V 0 $rst $r1 0.5  vpreb preb $V 0 $pre0 $pre1 2.0 \
        vp1 p1 $V 0 $p1 $r1 0.5  vp1b p1b 0 $V $p1 $r1 0.5 \
        vclk clk 0 $V $clk0 $clk1 0.5  vstb stb 0 $V [expr {$clk0+1.5}] $clk1 0.5 \
        vp2 p2 0 $V $p2a $p2e 0.5  vp2b p2b $V 0 $p2a $p2e 0.5] {
        append s "$n $node 0 pwl(0 $v0 ${t0}n $v0 [expr {$t0+$tr}]n $v1 ${t1}n $v1 [expr {$t1+$tr}]n $v0 ${T}n $v0) r=0\n"
    }
    return $s
}
# one deck over points (each {search stored}); kind l1: one search, out
# before reset release and at the end of integrate; kind current: ncyc
# cycles, supply current averaged over the last
proc tb::word_deck {Sl c dut pts kind resfile {retry 0}} {
    array set S $Sl
    set p [bench::phases $Sl]
    set d [bench::header $c "word bench ($kind)"]
    # retries as in absdiff: tighter reltol, then trap + 1 pS to ground
    if {$retry == 1} { append d ".option reltol=5e-5\n" }
    if {$retry == 2} { append d ".option reltol=5e-5 method=trap rshunt=1e12\n" }
    append d ".include $dut\n" [bench::supplies $Sl]
    if {$kind eq "l1"} {
        append d [bench::clocks $Sl]
        set tend [dict get $p end]
    } else {
        set T [tb::word_period $Sl]; set ncyc 2
        append d [tb::word_clocks $Sl $T]
        set tend [expr {$ncyc*$T}]
    }
    for {set i 0} {$i < 4} {incr i} { append d "va$i va$i 0 0.9\nvs$i vs$i 0 0.9\n" }
    append d "xd va0 va1 va2 va3 vs0 vs1 vs2 vs3 out vref p1 p1b p2 p2b preb clk stb rst vbp vpre vbn vcn vcp vdd 0 word_l1\n"
    append d ".control\nset noaskquit\n"
    # one vector per operand; a trailing spare value keeps a one-point
    # vector indexable (see absdiff_deck)
    for {set i 0} {$i < 4} {incr i} {
        set a {}; set b {}
        foreach pt $pts { lappend a [lindex $pt 0 $i]; lappend b [lindex $pt 1 $i] }
        append d "compose pa$i values $a 0\ncompose pb$i values $b 0\n"
    }
    append d "let npt = [llength $pts]\nlet k = 0\nwhile k < npt\n"
    for {set i 0} {$i < 4} {incr i} { append d "  alter va$i dc = pa$i\[k\]\n  alter vs$i dc = pb$i\[k\]\n" }
    append d "  tran 0.1n [format %.2f $tend]n\n"
    if {$kind eq "l1"} {
        append d "  meas tran o0 find v(out) at=[format %.2f [expr {[dict get $p rst]-0.5}]]n\n"
        append d "  meas tran o1 find v(out) at=[format %.2f [expr {$tend-0.3}]]n\n"
        append d "  echo \"\$&k \$&o0 \$&o1\" >> $resfile\n"
    } else {
        set t0 [format %.2f [expr {($ncyc-1)*$T}]]; set t1 [format %.2f $tend]
        append d "  let itot = -vdd#branch - vpre#branch\n"
        append d "  let ipre = -vpre#branch\n  let iref = -vref#branch\n"
        append d "  meas tran iavg avg itot from=${t0}n to=${t1}n\n"
        append d "  meas tran ipavg avg ipre from=${t0}n to=${t1}n\n"
        append d "  meas tran iravg avg iref from=${t0}n to=${t1}n\n"
        # cycle 1 for comparison: the first search starts from the operating point
        append d "  meas tran i1avg avg itot from=0n to=${t0}n\n"
        append d "  echo \"\$&k \$&iavg \$&ipavg \$&iravg \$&i1avg\" >> $resfile\n"
    }
    append d "  destroy all\n  let k = k + 1\nend\nquit\n.endc\n.end\n"
    return $d
}
# run points at a corner over bench::jobs decks, retry stalled points alone;
# returns one row of numbers per point (in the order of pts)
proc tb::word_run {Sl clabel dut pts kind dir} {
    set c [bench::corner $clabel]
    set base ${kind}_[string map {. _ - m} $clabel]
    set nval [expr {$kind eq "l1" ? 3 : 5}]
    set chunks [expr {min($bench::jobs, [llength $pts])}]
    set decks {}; set idx {}
    for {set i 0} {$i < $chunks} {incr i} {
        set sub {}; set ix {}
        for {set k $i} {$k < [llength $pts]} {incr k $chunks} { lappend sub [lindex $pts $k]; lappend ix $k }
        file delete [file join $dir ${base}_$i.res]
        dict set decks ${base}_$i [tb::word_deck $Sl $c $dut $sub $kind ${base}_$i.res]
        dict set idx ${base}_$i $ix
    }
    bench::run $dir $decks
    set vals {}
    dict for {name ix} $idx {
        foreach r [bench::rows [file join $dir $name.res]] {
            set good [expr {[llength $r] == $nval}]
            foreach v [lrange $r 1 end] { if {![string is double -strict $v]} { set good 0 } }
            if {$good} { dict set vals [lindex $ix [expr {int([lindex $r 0])}]] [lrange $r 1 end] }
        }
    }
    # points without values: ngspice stalled; rerun alone, tighter, then trap
    set nretry 0
    for {set k 0} {$k < [llength $pts]} {incr k} {
        if {[dict exists $vals $k]} continue
        incr nretry
        foreach lvl {1 2} {
            set rn ${base}_retry${lvl}_$k
            file delete [file join $dir $rn.res]
            bench::run $dir [dict create $rn [tb::word_deck $Sl $c $dut [list [lindex $pts $k]] $kind $rn.res $lvl]]
            set r [lindex [bench::rows [file join $dir $rn.res]] 0]
            set good [expr {[llength $r] == $nval}]
            foreach v [lrange $r 1 end] { if {![string is double -strict $v]} { set good 0 } }
            if {$good} { dict set vals $k [lrange $r 1 end]; break }
        }
        if {![dict exists $vals $k]} { error "word $kind at $clabel: point [lindex $pts $k] failed three times" }
    }
    if {$nretry} { puts "word $kind at $clabel: $nretry point(s) retried" }
    set rows {}
    for {set k 0} {$k < [llength $pts]} {incr k} { lappend rows [dict get $vals $k] }
    return $rows
}
# bench word_l1: L1 transfer of the word over the case patterns
proc tb::word_l1 {Sl clabel netlist fault dir resdir opts} {
    lassign [bench::prep $clabel $netlist $fault $dir] c dut tag
    if {[dict get $c mc] > 0} { error "word_l1: no Monte Carlo form" }
    set files [expr {[dict get $opts points] eq "all" ? [cases::list [file join $::root tests cases]] \
        : [cases::list [file join $::root tests cases] -ci]}]
    # unique (search, stored) pairs with their expected L1 (V, exact from mV)
    set pts {}; set l1 {}; set seen {}
    foreach f $files {
        set cs [cases::read $f]
        set sv [lmap m [dict get $cs search_mV] {expr {$m/1000.0}}]
        foreach w [dict get $cs words_mV] e [dict get $cs l1_mV] {
            set pt [list $sv [lmap m $w {expr {$m/1000.0}}]]
            if {[dict exists $seen $pt]} continue
            dict set seen $pt 1
            lappend pts $pt; lappend l1 [expr {$e/1000.0}]
        }
    }
    set rows [tb::word_run $Sl $clabel $dut $pts l1 $dir]
    set xs {}; set ys {}; set all {}
    foreach r $rows e $l1 {
        lassign $r o0 o1
        lappend all [list $e [expr {$o1-$o0}]]
        if {$e <= $tb::word_fit_max + 1e-9} { lappend xs $e; lappend ys [expr {$o1-$o0}] }
    }
    lassign [bench::fit $xs $ys] g ic dev
    # clipping: walk up in expected L1 until a point leaves the line by more
    # than the tolerance beyond the in-range error band (the word's per-element
    # errors alone scatter by more than 5 mV, so the strict 5 mV walk,
    # l1_clip_strict_V, can stop at L1 ~ 0)
    set band [expr {$dev/$g}]
    foreach {fig tol} [list l1_clip_V [expr {$band + $tb::word_clip_tol}] l1_clip_strict_V $tb::word_clip_tol] {
        set clip($fig) 0.0
        foreach p [lsort -real -index 0 $all] {
            lassign $p e o
            if {abs($o - $ic - $g*$e)/$g > $tol} break
            set clip($fig) $e
        }
    }
    set omax [tcl::mathfunc::max {*}[lmap p $all {lindex $p 1}]]
    set figs [dict create l1_gain $g l1_offset_mV [expr {$ic*1e3}] l1_err_mV [expr {$dev/$g*1e3}] \
        l1_clip_V $clip(l1_clip_V) l1_clip_strict_V $clip(l1_clip_strict_V) out_max_V $omax points [llength $pts] fit_points [llength $xs]]
    results::write [results::path $resdir word_l1 $tag $clabel] word_l1 $tag $clabel $figs
    # per-point listing beside the work files (expected L1, measured, error mV)
    set f [open [file join $dir word_l1_[string map {. _ - m} $clabel].txt] w]
    foreach p [lsort -real -index 0 $all] {
        lassign $p e o
        puts $f [format "%.3f %.5f %+.2f" $e $o [expr {($o - $ic - $g*$e)/$g*1e3}]]
    }
    close $f
    return $figs
}
# bench word_current: supply current per word over back-to-back searches
proc tb::word_current {Sl clabel netlist fault dir resdir opts} {
    array set S $Sl
    lassign [bench::prep $clabel $netlist $fault $dir] c dut tag
    if {[dict get $c mc] > 0} { error "word_current: no Monte Carlo form" }
    set names {}; set pts {}
    foreach {n p} $tb::word_ipatterns { lappend names $n; lappend pts $p }
    set rows [tb::word_run $Sl $clabel $dut $pts current $dir]
    # bias references: shared by the array's words, 1/8 counted per word
    set iref [expr {$S(fol_i_A) + $S(ota_itail_A)}]
    set figs [dict create]; set worst 0
    foreach n $names r $rows {
        lassign $r ia ip ir i1
        set iw [expr {$ia - $iref + $iref/$tb::word_nwords}]
        dict set figs i_${n}_uA [expr {$iw*1e6}]
        dict set figs ipre_${n}_uA [expr {$ip*1e6}]
        dict set figs ivref_${n}_uA [expr {$ir*1e6}]
        dict set figs i1_${n}_uA [expr {($i1 - $iref + $iref/$tb::word_nwords)*1e6}]
        set worst [expr {max($worst, $iw)}]
    }
    dict set figs i_word_uA [expr {$worst*1e6}]
    dict set figs iref_share_uA [expr {$iref/$tb::word_nwords*1e6}]
    results::write [results::path $resdir word_current $tag $clabel] word_current $tag $clabel $figs
    return $figs
}

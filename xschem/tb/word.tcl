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
# word_current: one word's supply current as the array draws it, over
#   back-to-back search cycles of period sample + integrate + WTA (190 ns,
#   the sizing's search cycle: 5.26 M searches/s), averaged over the second
#   cycle. Counted per word: the word's L1 cell from VDD and the precharge
#   supply vpre (a regulator from VDD); the phase drivers (bench-only: every
#   phase net of the word driven by a two-inverter buffer from a separate
#   supply vddd, the ideal PWL at the buffer's input, i.e. the word's share of
#   the array's phase buffers); the WTA's share (a wta8 deck over the same
#   cycles: eight wta cells and the tail, inputs at Vref + L1 ramped in during
#   the integrate phase, one winner and seven losers 20 mV above, wrst from a
#   buffer, current / 8); the bench's two bias references (ibp, ibn, shared
#   by the 8 words) at 1/8. Figure i_word_uA = the worst of the operand
#   patterns (with the WTA's worst case; -points ci: mid-range and all at
#   0.3 V, the worst); i_idle_uA = the same word and WTA with no search
#   running (one search, then the phases parked: rst, p1, preb, p2b, wrst
#   high; p1b, p2, clk, stb low), on the first pattern.
# word_current_case: the same deck on the eight (search, stored) pairs of a
#   case of tests/cases, figure i_case_uA = their mean (the per-word current
#   of the whole array on that search, back-to-back), i_case_first_uA = the
#   same over the first cycle, from the operating point: the independent check
#   against the array bench's own supply current on its one search from its
#   operating point (search_timing i_arr_word_<case>_uA: another bench, the
#   whole array, and another count of the drivers, the rising-edge charge of
#   ideal phase sources).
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

# search cycle (ns): the phases of one search (sample, the 3.5 ns gap,
# integrate) plus the WTA's decision budget, rounded up to 5 ns
proc tb::word_period {Sl} {
    array set S $Sl
    set len [expr {[dict get [bench::phases $Sl] end] + $S(t_wta_s)*1e9}]
    expr {int(ceil($len/5.0 - 1e-9))*5}
}
# periodic phases for back-to-back searches: bench::clocks' edges in every
# cycle; p2 held through the WTA window, then p2 falls, then rst and p1 rise
# for the next search (break before make)
proc tb::word_clocks {Sl T {sfx ""} {rep " r=0"}} {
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
        append s "$n $node$sfx 0 pwl(0 $v0 ${t0}n $v0 [expr {$t0+$tr}]n $v1 ${t1}n $v1 [expr {$t1+$tr}]n $v0 ${T}n $v0)$rep\n"
    }
    return $s
}
# the word's phase nets (their idle levels are the clocks' levels outside
# their pulses: rst, preb, p1, p2b high; p1b, clk, stb, p2 low); idle current
# averaged over the second half of word_idle_ns after one search
set tb::word_phases {rst preb p1 p1b clk stb p2 p2b}
set tb::word_idle_ns 100.0
# bench-only phase buffer: two logic-size inverters from vddd (the word's
# share of an array buffer whose stages scale with its eight words' load;
# one word's phase load is ~20 fF, which a logic inverter edges in < 1 ns)
proc tb::phdrv {Sl} {
    array set S $Sl
    set wn $S(logic_n_w_um); set wp $S(logic_p_w_um)
    return ".subckt phdrv in out vdd vss
xn1 m in vss vss sg13_hv_nmos w=${wn}u l=0.45u ng=1 m=1
xp1 m in vdd vdd sg13_hv_pmos w=${wp}u l=0.4u ng=1 m=1
xn2 out m vss vss sg13_hv_nmos w=${wn}u l=0.45u ng=1 m=1
xp2 out m vdd vdd sg13_hv_pmos w=${wp}u l=0.4u ng=1 m=1
.ends phdrv\n"
}
# one deck over points (each {search stored}); kind l1: one search, out
# before reset release and at the end of integrate; kind current: ncyc
# cycles through the phase buffers, supply currents averaged over the last;
# kind idle: phases parked, operating point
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
        # phases through the buffers, from their own supply
        append d "vddd vddd 0 $S(vdd_V)\n" [tb::phdrv $Sl]
        foreach n $tb::word_phases { append d "xdrv_$n ${n}_i $n vddd 0 phdrv\n" }
        set T [tb::word_period $Sl]
        if {$kind eq "current"} {
            set ncyc 2
            append d [tb::word_clocks $Sl $T _i]
            set tend [expr {$ncyc*$T}]
        } else {
            # idle: one search, then every phase parked at its level between
            # searches (the clocks' levels outside their pulses); a DC operating
            # point would leave the SR latches metastable (crowbar)
            append d [tb::word_clocks $Sl $T _i ""]
            set tend [expr {$T + $tb::word_idle_ns}]
        }
    }
    for {set i 0} {$i < 4} {incr i} { append d "va$i va$i 0 0.9\nvs$i vs$i 0 0.9\n" }
    append d "xd va0 va1 va2 va3 vs0 vs1 vs2 vs3 out vref p1 p1b p2 p2b preb clk stb rst vbp vpre vbn vcn vcp vdd 0 word_l1\n"
    append d ".control\nset num_threads=1\nset noaskquit\n"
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
    if {$kind eq "idle"} {
        set t0 [format %.2f [expr {$tend - $tb::word_idle_ns/2}]]
        append d "  let itot = -vdd#branch - vpre#branch\n  let idrv = -vddd#branch\n"
        append d "  meas tran iavg avg itot from=${t0}n to=[format %.2f $tend]n\n  meas tran idavg avg idrv from=${t0}n to=[format %.2f $tend]n\n"
        append d "  echo \"\$&k \$&iavg \$&idavg\" >> $resfile\n"
        append d "  destroy all\n  let k = k + 1\nend\nquit\n.endc\n.end\n"
        return $d
    }
    if {$kind eq "l1"} {
        append d "  meas tran o0 find v(out) at=[format %.2f [expr {[dict get $p rst]-0.5}]]n\n"
        append d "  meas tran o1 find v(out) at=[format %.2f [expr {$tend-0.3}]]n\n"
        append d "  echo \"\$&k \$&o0 \$&o1\" >> $resfile\n"
    } else {
        set t0 [format %.2f [expr {($ncyc-1)*$T}]]; set t1 [format %.2f $tend]
        append d "  let itot = -vdd#branch - vpre#branch\n"
        append d "  let ipre = -vpre#branch\n  let iref = -vref#branch\n  let idrv = -vddd#branch\n"
        append d "  meas tran iavg avg itot from=${t0}n to=${t1}n\n"
        append d "  meas tran ipavg avg ipre from=${t0}n to=${t1}n\n"
        append d "  meas tran iravg avg iref from=${t0}n to=${t1}n\n"
        append d "  meas tran idavg avg idrv from=${t0}n to=${t1}n\n"
        # cycle 1 for comparison: the first search starts from the operating point
        append d "  meas tran i1avg avg itot from=0n to=${t0}n\n"
        append d "  echo \"\$&k \$&iavg \$&ipavg \$&iravg \$&i1avg \$&idavg\" >> $resfile\n"
    }
    append d "  destroy all\n  let k = k + 1\nend\nquit\n.endc\n.end\n"
    return $d
}
# the WTA's share: wta8 over the same cycles (kind current) or parked in
# reset (kind idle). Cases {name l1w}: the winner (word 0) at l1w, the seven
# losers 20 mV above (the near tie: the winner's output stage decides);
# inputs at Vref, ramped to Vref + L1 over the first 20 ns of the integrate
# phase (the word outputs settle there). Rows: k iavg idrv
proc tb::wta_share_deck {Sl c dut cases kind resfile} {
    array set S $Sl
    set p [bench::phases $Sl]; set V $S(vdd_V)
    set T [tb::word_period $Sl]; set ncyc 2; set tend [expr {$ncyc*$T}]
    set d [bench::header $c "WTA share ($kind)"]
    append d ".include $dut\n" [bench::supplies $Sl]
    append d "vddd vddd 0 $V\n" [tb::phdrv $Sl] "xdrv_wrst wrst_i wrst vddd 0 phdrv\n"
    # wrst released wta_lead before the end of integrate, high again with rst;
    # idle: one search, then parked in reset
    set rep [expr {$kind eq "current" ? " r=0" : ""}]
    if {$kind eq "idle"} { set tend [expr {$T + $tb::word_idle_ns}] }
    set wr [expr {[dict get $p p2b] - $tb::wta_lead}]
    append d "vwrst wrst_i 0 pwl(0 $V ${wr}n $V [expr {$wr+0.5}]n 0 [expr {$T-1.0}]n 0 [expr {$T-0.5}]n $V ${T}n $V)$rep\n"
    set ra [dict get $p p2a]; set rb [expr {$ra + 20.0}]
    append d "vstp stp 0 pwl(0 0 ${ra}n 0 ${rb}n 1 [expr {$T-1.0}]n 1 [expr {$T-0.5}]n 0 ${T}n 0)$rep\n"
    append d "vl1 l1 0 0\n"
    for {set i 0} {$i < 8} {incr i} {
        append d "bd$i d$i 0 v = v(vref) + v(stp)*(v(l1) + [expr {$i ? 0.02 : 0}])\n"
    }
    append d "xk d0 d1 d2 d3 d4 d5 d6 d7 w0 w1 w2 w3 w4 w5 w6 w7 wrst vbn vbp vdd 0 wta8\n"
    append d ".control\nset num_threads=1\nset noaskquit\n"
    append d "compose lv values [join [lmap cs $cases {lindex $cs 1}]] 0\n"
    append d "let npt = [llength $cases]\nlet k = 0\nwhile k < npt\n  alter vl1 dc = lv\[k\]\n"
    set t0 [format %.2f [expr {$kind eq "idle" ? $tend - $tb::word_idle_ns/2 : ($ncyc-1)*$T}]]; set t1 [format %.2f $tend]
    append d "  tran 0.1n ${t1}n\n  let itot = -vdd#branch\n  let idrv = -vddd#branch\n"
    append d "  meas tran iavg avg itot from=${t0}n to=${t1}n\n  meas tran idavg avg idrv from=${t0}n to=${t1}n\n"
    append d "  echo \"\$&k \$&iavg \$&idavg\" >> $resfile\n"
    append d "  destroy all\n  let k = k + 1\nend\nquit\n.endc\n.end\n"
    return $d
}
# run points at a corner over bench::jobs decks, retry stalled points alone;
# returns one row of numbers per point (in the order of pts)
proc tb::word_run {Sl clabel dut pts kind dir} {
    set c [bench::corner $clabel]
    set base ${kind}_[string map {. _ - m} $clabel]
    set nval [dict get {l1 3 current 6 idle 3} $kind]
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
# the WTA's share per word at a corner: {i_wta_A idle_A} (worst of the cases;
# the bias references are counted once, in the word deck)
set tb::wta_share_cases {{tie0 0} {tie12 1.2}}
proc tb::wta_share {Sl c dut dir clabel} {
    array set S $Sl
    set iref [expr {$S(fol_i_A) + $S(ota_itail_A)}]
    set base wtashare_[string map {. _ - m} $clabel]
    set decks {}
    foreach kind {current idle} {
        file delete [file join $dir ${base}_$kind.res]
        dict set decks ${base}_$kind [tb::wta_share_deck $Sl $c $dut $tb::wta_share_cases $kind ${base}_$kind.res]
    }
    bench::run $dir $decks
    set out {}
    foreach kind {current idle} {
        set rows [bench::rows [file join $dir ${base}_$kind.res]]
        if {[llength $rows] != [llength $tb::wta_share_cases]} { error "WTA share ($kind) at $clabel: [llength $rows] of [llength $tb::wta_share_cases] rows (see ${base}_$kind.log)" }
        set w 0
        foreach r $rows {
            if {[llength $r] != 3} { error "WTA share ($kind) at $clabel: bad row '$r'" }
            foreach x $r { if {![string is double -strict $x]} { error "WTA share ($kind) at $clabel: analysis failed, row '$r'" } }
            lassign $r - ia id
            set w [expr {max($w, ($ia - $iref + $id)/8.0)}]
        }
        lappend out $w
    }
    return $out
}
# per-word figures of a set of points: rows of the current and idle kinds,
# the WTA share -> dict with per-point totals i(k), idle(k) and components
proc tb::word_current_points {Sl clabel dut pts dir {idle 1}} {
    array set S $Sl
    set c [bench::corner $clabel]
    set rows [tb::word_run $Sl $clabel $dut $pts current $dir]
    # idle (static): on the first point only, the same figure for every point
    set irows [expr {$idle ? [lrepeat [llength $pts] [lindex [tb::word_run $Sl $clabel $dut [lrange $pts 0 0] idle $dir] 0]] : [lrepeat [llength $pts] {0 0}]}]
    lassign [tb::wta_share $Sl $c $dut $dir $clabel] iwta iwta_idle
    # bias references: shared by the array's words, 1/8 counted per word
    set iref [expr {$S(fol_i_A) + $S(ota_itail_A)}]
    set ish [expr {$iref/$tb::word_nwords}]
    set out {}
    foreach r $rows ir $irows {
        lassign $r ia ip ivr i1 id
        lassign $ir ii idi
        lappend out [dict create total [expr {$ia - $iref + $ish + $id + $iwta}] core [expr {$ia - $iref - $ip}] \
            pre $ip drv $id wta $iwta bias $ish vref $ivr first [expr {$i1 - $iref + $ish + $id + $iwta}] \
            idle [expr {$ii - $iref + $ish + $idi + $iwta_idle}]]
    }
    return $out
}
# bench word_current: supply current per word over back-to-back searches
proc tb::word_current {Sl clabel netlist fault dir resdir opts} {
    array set S $Sl
    lassign [bench::prep $clabel $netlist $fault $dir] c dut tag
    if {[dict get $c mc] > 0} { error "word_current: no Monte Carlo form" }
    # -points ci: the CI short form, mid-range and all operands at the bottom of the range
    # (the worst: the largest precharge swing); otherwise all four patterns
    set names {}; set pts {}
    foreach {n p} $tb::word_ipatterns {
        if {[dict get $opts points] eq "ci" && $n ni {mid low}} continue
        lappend names $n; lappend pts $p
    }
    set res [tb::word_current_points $Sl $clabel $dut $pts $dir]
    set figs [dict create]; set worst ""; set widle 0
    foreach n $names r $res {
        dict set figs i_${n}_uA [expr {[dict get $r total]*1e6}]
        dict set figs ipre_${n}_uA [expr {[dict get $r pre]*1e6}]
        if {$worst eq "" || [dict get $r total] > [dict get $worst total]} { set worst $r; set wn $n }
        set widle [expr {max($widle, [dict get $r idle])}]
    }
    dict set figs i_word_uA [expr {[dict get $worst total]*1e6}]
    # the worst pattern's breakdown (uA): L1 cell from VDD, precharge, phase
    # drivers, WTA share, bias share
    foreach k {core pre drv wta bias} { dict set figs i_${k}_uA [expr {[dict get $worst $k]*1e6}] }
    dict set figs i_idle_uA [expr {$widle*1e6}]
    dict set figs period_ns [tb::word_period $Sl]
    dict set figs search_rate_MHz [expr {1e3/[tb::word_period $Sl]}]
    puts "word_current $clabel: worst pattern $wn"
    results::write [results::path $resdir word_current $tag $clabel] word_current $tag $clabel $figs
    return $figs
}
# bench word_current_case: the word current of the whole array on one search
# (-points CASE): the mean over its eight (search, stored) pairs
proc tb::word_current_case {Sl clabel netlist fault dir resdir opts} {
    lassign [bench::prep $clabel $netlist $fault $dir] c dut tag
    if {[dict get $c mc] > 0} { error "word_current_case: no Monte Carlo form" }
    set cn [dict get $opts points]
    if {[llength $cn] != 1 || $cn in {transfer ci all}} { error "word_current_case: -points takes one case name" }
    set cs [cases::read [file join $::root tests cases $cn.case]]
    set sv [lmap m [dict get $cs search_mV] {expr {$m/1000.0}}]
    set pts [lmap w [dict get $cs words_mV] { list $sv [lmap m $w {expr {$m/1000.0}}] }]
    set res [tb::word_current_points $Sl $clabel $dut $pts $dir 0]
    set sum 0; set sum1 0
    foreach r $res { set sum [expr {$sum + [dict get $r total]}]; set sum1 [expr {$sum1 + [dict get $r first]}] }
    # i_case_first_uA: the first cycle (from the operating point), as the array bench's one search
    set figs [dict create i_case_uA [expr {$sum/8.0*1e6}] i_case_first_uA [expr {$sum1/8.0*1e6}] \
        i_wta_uA [expr {[dict get [lindex $res 0] wta]*1e6}] i_drv_uA [expr {[tcl::mathfunc::max {*}[lmap r $res {dict get $r drv}]]*1e6}]]
    results::write [results::path $resdir word_current_case_$cn $tag $clabel] word_current_case_$cn $tag $clabel $figs
    return $figs
}

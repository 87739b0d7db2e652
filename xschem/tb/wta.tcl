# Bench of the winner-take-all (wta), ngspice fallback runner: eight wta
# cells on one common node vc, sink bias vbn and restore bias vbp from the
# bench's diodes (bench::supplies), word inputs from ideal sources:
# in_i = Vref + L1_i. A case: winner at position p with L1w, all seven losers
# at L1w + margin (the worst near tie); p = 0..7, L1w = 0, 0.3 .. 1.2 V,
# margin 5, 10 .. 80 mV.
#
# Which word wins is read from the DC solution (rst low): the Lazzaro WTA has
# no hysteresis, so for given inputs there is one solution, the state a
# decision settles to. Per position one nested DC sweep (margin x L1w) covers
# all cases by continuation (~2 s per corner, ~1 min for 40 MC samples on 8
# cores; separate ops cost ~0.3 s each). The decision time is a transient:
# the inputs step from Vref (1 ns edge) at 2 ns while the cell is in reset,
# rst falls at wta_trel; t_wta = last of {winner's win rises through VDD/2,
# each loser's win falls through it for the last time} - wta_trel, and the
# right winner must hold at the end (else 1000 ns and tran_wrong counts it).
#
# Figures (results bench wta_resolution):
#   corners: wta_margin_dc_mV = smallest margin from which on every case
#            picks the right winner in DC (1000 if none); wta_margin_mV = the
#            margin resolved inside the decision budget: swept down from the
#            largest, each level's DC cases right and its transients right
#            within t_wta (sizes.tcl), the last level before the first miss
#            (1000 if the largest misses); t_wta_res_ns = worst decision time
#            at that margin; t_wta_ns = worst decision time at 20 mV (WTA
#            alone; the search decision row belongs to bench search_timing),
#            tran_wrong = 20 mV transients not settled right; budget_ns = t_wta
#   mcN:     wta_yield_pct = % of samples whose every case at 20 mV picks the
#            right winner (DC); wta_margin_mV = worst DC-resolved margin over samples
# Planted fault wta_p1_x0p3: MP1 W x 0.3 in word 0 only (the runner's faults
# scale a cell for all its instances, which would not change the winner):
# the faulted cell is included again as wta_f and used by word 0.
dict set bench::faults wta_p1_x0p3 {{wta xp1 w 0.3}}

set tb::wta_margins {5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80}
# the CI short form: fewer levels (uniform: one DC sweep covers them)
set tb::wta_margins_ci {10 15 20 25 30 35}
# winner positions of the decision-time transients
set tb::wta_tpos {0 7}
set tb::wta_l1w {0 0.3 0.6 0.9 1.2}
# reset release (ns): the inputs step at 2 ns (1 ns edge), in reset; vc's
# preset settles with ~60 ns (8 MN1 diodes, ~2 pF)
set tb::wta_trel 100.0

# DUT file(s): the clean cells; with a wta fault also the faulted wta renamed
# wta_f, used by word 0
proc tb::wta_dut {clabel netlist fault dir} {
    lassign [bench::prep $clabel $netlist $fault $dir] c dut tag
    set inc ".include $dut\n"; set cell0 wta
    if {[string match wta_* $fault]} {
        set f [open $dut]; set t [read $f]; close $f
        if {![regexp {\n(\.subckt wta .*?\.ends wta)} $t -> sub]} { error "wta_dut: no wta subckt in $dut" }
        set clean [bench::dut $netlist "" $dir]
        set inc ".include $clean\n[string map {{.subckt wta } {.subckt wta_f } {.ends wta} {.ends wta_f}} $sub]\n"
        set cell0 wta_f
    }
    list $c $inc $cell0 $tag
}
# deck, kind dc: per winner position p (and MC sample) one nested DC sweep
# of the margin (inner) and L1w (outer); the unique DC solution makes the
# sweep (continuation) equal to separate operating points at ~1/30 the cost.
# in_i = Vref + l1 + sel_i*mg (sel 0 for the winner, 1 for the losers).
# Kind tran: the listed cases {p l1w margin}, nominal.
proc tb::wta_deck {Sl c inc cell0 cases kind nsamp seed resfile {tstop 500}} {
    array set S $Sl
    set V $S(vdd_V); set tstep 2.0; set trel $::tb::wta_trel
    set d [bench::header $c "wta bench ($kind)"]
    append d $inc [bench::supplies $Sl]
    if {$kind eq "dc"} {
        append d "vrst rst 0 0\nvstp stp 0 1\n"
    } else {
        # the inputs step from Vref to their values at tstep, in reset;
        # reset released at trel
        append d [bench::pulse vrst rst $V 0 $trel 1e6]
        append d "vstp stp 0 pwl(0 0 ${tstep}n 0 [expr {$tstep+1}]n 1)\n"
    }
    append d "vl1 l1 0 0\nvmg mg 0 0\n"
    for {set i 0} {$i < 8} {incr i} {
        append d "vsel$i sel$i 0 0\nbin$i in$i 0 v = v(vref) + v(stp)*(v(l1) + v(sel$i)*v(mg))\n"
        append d "xw$i in$i vs vc vr vbn vbp rst win$i vdd 0 [expr {$i == 0 ? $cell0 : "wta"}]\n"
    }
    append d "xtail vs vbp vdd wta_tail\n"
    append d ".control\nset num_threads=1\nset noaskquit\nset wr_singlescale\nset appendwrite\n"
    if {$kind eq "dc"} {
        # cases: {positions margins_mV l1ws}
        lassign $cases ps ms ls
        set m0 [lindex $ms 0]; set m1 [lindex $ms end]; set dm [expr {[llength $ms] > 1 ? [lindex $ms 1]-$m0 : 1}]
        set l0 [lindex $ls 0]; set l1 [lindex $ls end]; set dl [expr {[llength $ls] > 1 ? [lindex $ls 1]-$l0 : 1}]
        append d "compose ps values $ps 0\nlet np = [llength $ps]\n"
        append d "let nsamp = [expr {max($nsamp,1)}]\nlet s = 0\n"
        if {$nsamp > 0} { append d "setseed $seed\n" }
        append d "while s < nsamp\n"
        if {$nsamp > 0} { append d "  reset\n" }
        append d "  let k = 0\n  while k < np\n"
        for {set i 0} {$i < 8} {incr i} { append d "    alter vsel$i dc = 1\n" }
        # select the winner: sel = 0 at word ps[k]
        for {set i 0} {$i < 8} {incr i} {
            append d "    if ps\[k\] = $i\n      alter vsel$i dc = 0\n    end\n"
        }
        append d "    dc vmg [expr {$m0*1e-3}] [expr {$m1*1e-3+1e-6}] [expr {$dm*1e-3}] vl1 $l0 [expr {$l1+1e-6}] $dl\n"
        append d "    let pk = ps\[k\]\n    echo \"# \$&s \$&pk\" >> $resfile\n"
        append d "    wrdata $resfile v(l1) v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7)\n"
        append d "    destroy all\n    let k = k + 1\n  end\n  let s = s + 1\nend\nquit\n.endc\n.end\n"
        return $d
    }
    for {set i 0} {$i < 8} {incr i} {
        set vals {}
        foreach cs $cases { lassign $cs p l m; lappend vals [expr {$i == $p ? 0 : 1}] }
        append d "compose q$i values $vals 0\n"
    }
    set lv {}; set mv {}
    foreach cs $cases { lassign $cs p l m; lappend lv $l; lappend mv $m }
    append d "compose lv values $lv 0\ncompose mv values $mv 0\n"
    append d "let npt = [llength $cases]\nlet k = 0\nwhile k < npt\n"
    for {set i 0} {$i < 8} {incr i} { append d "  alter vsel$i dc = q$i\[k\]\n" }
    append d "  alter vl1 dc = lv\[k\]\n  alter vmg dc = mv\[k\]\n"
    append d "  tran 0.1n ${tstop}n\n"
    set out "0 \$&k"
    set th [expr {$V/2}]
    for {set i 0} {$i < 8} {incr i} {
        # last crossings; a win that never crosses leaves -1
        append d "  let r$i = -1\n  let f$i = -1\n"
        append d "  meas tran rr$i when v(win$i)=$th rise=last\n  meas tran ff$i when v(win$i)=$th fall=last\n"
        append d "  if length(rr$i) > 0\n    let r$i = rr$i\n  end\n  if length(ff$i) > 0\n    let f$i = ff$i\n  end\n"
        append d "  meas tran e$i find v(win$i) at=[expr {$tstop-0.5}]n\n"
        append out " \$&e$i \$&r$i \$&f$i"
    }
    append d "  echo \"$out\" >> $resfile\n"
    append d "  destroy all\n  let k = k + 1\nend\nquit\n.endc\n.end\n"
    return $d
}
# dc: positions split over decks (MC: samples split, each deck its own
# seed); returns rows {sample p l1w margin_V win0..win7}. tran: cases split;
# rows {0 p l1w margin_V e r f x 8}
proc tb::wta_run {Sl clabel c inc cell0 kind dir nsamp seed args} {
    set base wta_${kind}_[string map {. _ - m} $clabel]
    set decks {}; set subs {}
    if {$kind eq "dc"} {
        lassign $args ps ms ls
        # Monte Carlo: 8 decks whatever the cores (the sample set must not depend on the machine)
        set chunks [expr {$nsamp > 0 ? min(8, $nsamp) : min($bench::jobs, [llength $ps])}]
        for {set i 0} {$i < $chunks} {incr i} {
            if {$nsamp > 0} {
                set ns [expr {$nsamp/$chunks + ($i < $nsamp%$chunks)}]; set sub $ps
            } else {
                set ns 0; set sub {}
                for {set k $i} {$k < [llength $ps]} {incr k $chunks} { lappend sub [lindex $ps $k] }
            }
            file delete [file join $dir ${base}_$i.res]
            dict set decks ${base}_$i [tb::wta_deck $Sl $c $inc $cell0 [list $sub $ms $ls] dc $ns [expr {$seed+$i}] ${base}_$i.res]
            dict set subs ${base}_$i [expr {[llength $sub]*max(1,$ns)}]
        }
    } else {
        set cases [lindex $args 0]
        set chunks [expr {min($bench::jobs, [llength $cases])}]
        for {set i 0} {$i < $chunks} {incr i} {
            set sub {}
            for {set k $i} {$k < [llength $cases]} {incr k $chunks} { lappend sub [lindex $cases $k] }
            file delete [file join $dir ${base}_$i.res]
            dict set decks ${base}_$i [tb::wta_deck $Sl $c $inc $cell0 $sub tran 0 0 ${base}_$i.res]
            dict set subs ${base}_$i $sub
        }
    }
    bench::run $dir $decks
    set rows {}; set ci 0
    dict for {n sub} $subs {
        set f [open [file join $dir $n.res]]; set lines [split [read $f] \n]; close $f
        if {$kind eq "dc"} {
            set want [expr {$sub*[llength $ms]*[llength $ls]}]; set got 0; set blocks 0
            foreach l $lines {
                if {[string match "#*" $l]} { set s [expr {int([lindex $l 1])}]; set p [expr {int([lindex $l 2])}]; incr blocks; continue }
                if {![llength $l]} continue
                # wr_singlescale: margin, l1, win0..7
                if {[llength $l] != 10} { error "wta dc at $clabel: bad row '$l' in $n.res" }
                foreach x $l { if {![string is double -strict $x]} { error "wta dc at $clabel: analysis failed, row '$l' in $n.res" } }
                lappend rows [concat [list $ci.$s $p [expr {round([lindex $l 1]*1e3)/1e3}] [expr {round([lindex $l 0]*1e3)/1e3}]] [lrange $l 2 end]]
                incr got
            }
            if {$got != $want || $blocks != $sub} { error "wta dc at $clabel: $got of $want points ($blocks of $sub sweeps) came back from $n" }
        } else {
            set got 0
            foreach r $lines {
                if {![llength $r]} continue
                if {[llength $r] != 26} { error "wta tran at $clabel: bad row '$r' in $n.res" }
                foreach x $r { if {![string is double -strict $x]} { error "wta tran at $clabel: analysis failed, row '$r' in $n.res" } }
                lappend rows [concat [list 0] [lindex $sub [expr {int([lindex $r 1])}]] [lrange $r 2 end]]
                incr got
            }
            if {$got != [llength $sub]} { error "wta tran at $clabel: $got of [llength $sub] cases came back from $n" }
        }
        incr ci
    }
    return $rows
}
# op row -> 1 when the right word wins: its win above VDD/2, all others below
proc tb::wta_ok {row V} {
    lassign $row - p
    set w [lrange $row 4 11]
    for {set i 0} {$i < 8} {incr i} {
        set hi [expr {[lindex $w $i] > $V/2}]
        if {$hi != ($i == $p)} { return 0 }
    }
    return 1
}
# tran row -> decision time (ns after the step) or "" when wrong at the end
proc tb::wta_tdec {row V} {
    lassign $row - p
    set t 0
    for {set i 0} {$i < 8} {incr i} {
        lassign [lrange $row [expr {4+3*$i}] [expr {6+3*$i}]] e r f
        if {($e > $V/2) != ($i == $p)} { return "" }
        set t [expr {max($t, $i == $p ? $r : $f)}]
    }
    expr {max(0.0, $t*1e9 - $::tb::wta_trel)}
}
proc tb::wta_resolution {Sl clabel netlist fault dir resdir opts} {
    array set S $Sl
    set V $S(vdd_V)
    lassign [tb::wta_dut $clabel $netlist $fault $dir] c inc cell0 tag
    set nmc [dict get $c mc]
    # -points ci: the CI short form, margins 10..25 mV and L1w 0, 0.6, 1.2 V
    # (the resolved margin is then reported as 10 at best, 1000 above 25)
    set margins $tb::wta_margins; set l1ws $tb::wta_l1w
    if {[dict get $opts points] eq "ci"} { set margins $tb::wta_margins_ci; set l1ws {0 0.6 1.2} }
    set rows [tb::wta_run $Sl $clabel $c $inc $cell0 dc $dir $nmc [dict get $opts seed] \
        {0 1 2 3 4 5 6 7} $margins $l1ws]
    # per sample: margins (mV) at which some case fails
    set failed {}
    foreach r $rows {
        set s [lindex $r 0]; dict lappend failed $s {}
        if {![tb::wta_ok $r $V]} { dict lappend failed $s [expr {round([lindex $r 3]*1e3)}] }
    }
    # resolved margin of a sample: smallest from which every larger one passes
    set worst 0; set nok 0
    dict for {s fl} $failed {
        set res 1000
        foreach m [lreverse $margins] { if {$m in $fl} break; set res $m }
        set worst [expr {max($worst, $res)}]
        if {20 ni $fl} { incr nok }
    }
    if {$nmc > 0} {
        set figs [dict create wta_yield_pct [expr {100.0*$nok/$nmc}] wta_margin_mV $worst samples $nmc]
        results::write [results::path $resdir wta_resolution $tag $clabel] wta_resolution $tag $clabel $figs
        return $figs
    }
    # Resolution inside the decision budget: the margin swept DOWN from the largest;
    # a margin counts when every DC case at it is right and every transient at it
    # ends right within t_wta (the WTA's budget in the search cycle, sizes.tcl);
    # the resolved margin is the last one reached before the first that misses.
    # Transients: winner at both ends of the row, L1w 0, 0.6, 1.2 V (CI: two of
    # the six, winner at each end with L1w 0 and 1.2 V)
    set budget [expr {$S(t_wta_s)*1e9}]
    set tpl {}
    foreach p $tb::wta_tpos { foreach l {0 0.6 1.2} { lappend tpl [list $p $l] } }
    if {[dict get $opts points] eq "ci"} { set tpl [list {0 0} {7 1.2}] }
    set dcfail [lsort -unique [concat {*}[dict values $failed]]]
    set res 1000; set tres 0; set tw20 ""; set twrong20 ""
    foreach m [lsort -real -decreasing $margins] {
        set trows [tb::wta_run $Sl $clabel $c $inc $cell0 tran $dir 0 0 [lmap q $tpl {list {*}$q [expr {$m/1000.0}]}]]
        set tw 0; set twrong 0
        foreach r $trows {
            set t [tb::wta_tdec $r $V]
            if {$t eq ""} { incr twrong; set t 1000 }
            set tw [expr {max($tw, $t)}]
        }
        if {$m == 20} { set tw20 $tw; set twrong20 $twrong }
        puts "  wta $clabel margin $m mV: DC [expr {$m in $dcfail ? "wrong" : "right"}], transients worst [format %.1f $tw] ns ([expr {$twrong ? "$twrong wrong" : "all right"}]), budget $budget ns"
        if {$m in $dcfail || $twrong || $tw > $budget} break
        set res $m; set tres $tw
    }
    # the 20 mV decision time is reported even where the sweep stopped above it
    if {$tw20 eq "" && 20 in $margins} {
        set trows [tb::wta_run $Sl $clabel $c $inc $cell0 tran $dir 0 0 [lmap q $tpl {list {*}$q 0.02}]]
        set tw20 0; set twrong20 0
        foreach r $trows {
            set t [tb::wta_tdec $r $V]
            if {$t eq ""} { incr twrong20; set t 1000 }
            set tw20 [expr {max($tw20, $t)}]
        }
    }
    set figs [dict create wta_margin_mV $res wta_margin_dc_mV $worst t_wta_res_ns $tres t_wta_ns $tw20 \
        tran_wrong $twrong20 budget_ns $budget]
    results::write [results::path $resdir wta_resolution $tag $clabel] wta_resolution $tag $clabel $figs
    return $figs
}

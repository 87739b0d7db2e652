# Benches of the differencing cell (absdiff), ngspice fallback runner.
# One deck template; the benches differ in the operand pairs they apply and
# the figures they compute. Output per point: out at the end of the
# integrate phase minus out just before the reset switch opens.

# resolution bench: base points and steps (mV); the CI form keeps two bases
proc tb::resolution_plan {kind} {
    if {$kind eq "resolution_ci"} { return {{{0.9 0.9} {0.9 0.4}} {10}} }
    return {{{0.3 0.3} {0.9 0.9} {1.5 1.5} {0.9 0.4}} {2 5 10 20}}
}
# operand pairs: list of {va vb}
proc tb::absdiff_points {kind n} {
    set pts {}
    switch $kind {
        transfer {
            for {set i 0} {$i < $n} {incr i} { for {set j 0} {$j < $n} {incr j} {
                lappend pts [list [expr {0.3+1.2*$i/($n-1)}] [expr {0.3+1.2*$j/($n-1)}]]
            }}
            # pairs one resolved difference apart, both orders, at three levels
            foreach v {0.3 0.9 1.49} { lappend pts [list $v [expr {$v+0.01}]] [list [expr {$v+0.01}] $v] }
        }
        transfer_mc {
            foreach p {{0.3 1.5} {0.3 0.9} {0.9 1.5} {0.9 0.91} {0.9 0.9}} {
                lassign $p a b; lappend pts [list $a $b] [list $b $a]
            }
        }
        transfer_mc_ci {
            # CI short form: full-scale pair (C1/C2) and resolved-step pairs (comparator)
            foreach p {{0.3 1.5} {0.9 0.91}} {
                lassign $p a b; lappend pts [list $a $b] [list $b $a]
            }
        }
        resolution - resolution_ci {
            lassign [tb::resolution_plan $kind] bases steps
            foreach base $bases {
                lassign $base a b
                lappend pts [list $a $b]
                foreach dmv $steps {
                    set d [expr {$dmv*1e-3}]
                    set s [expr {$b >= 1.5 - 1e-9 || $b < $a ? -1 : 1}]
                    lappend pts [list $a [expr {$b + $s*$d}]]
                }
            }
        }
        near {
            foreach v {0.3 0.9 1.49} { lappend pts [list $v [expr {$v+0.01}]] [list [expr {$v+0.01}] $v] }
        }
        diagonal {
            foreach v {0.3 0.5 0.7 0.9 1.1 1.3 1.5} { lappend pts [list 0.3 $v] [list $v 0.3] }
        }
    }
    return $pts
}
# one deck: nsamp Monte Carlo samples (0: no mismatch) of all points
proc tb::absdiff_deck {Sl c dut pts nsamp seed resfile {retry 0} {skip 0}} {
    array set S $Sl
    set p [bench::phases $Sl]
    set tend [dict get $p end]
    set d [bench::header $c "absdiff bench"]
    # a retry of points where ngspice gave up: tighter reltol, same method
    if {$retry == 1} { append d ".option reltol=5e-5\n" }
    # second retry: trapezoidal integration and 1 pS from every node to ground
    # (one Monte Carlo sample's operating point stalled on the bias node vbp
    # under gear, reltol and gmin/source stepping alike; 1 pS moves nothing a
    # 200 ns bench measures, and trap agreed with gear within 0.03 mV)
    if {$retry == 2} { append d ".option reltol=5e-5 method=trap rshunt=1e12\n" }
    append d ".include $dut\n" [bench::supplies $Sl] [bench::clocks $Sl]
    append d "va va 0 0.9\nvs vs 0 0.9\n"
    append d "xd va vs out vref p1 p1b p2 p2b preb clk stb rst vbp vpre vbn vcn vcp vdd 0 absdiff\n"
    set na {}; set nb {}
    foreach pt $pts { lappend na [lindex $pt 0]; lappend nb [lindex $pt 1] }
    append d ".control\nset num_threads=1\nset noaskquit\n"
    # a trailing spare value: compose with a single value makes a scalar that
    # cannot be indexed (a one-point retry then silently ran at va = vs = 0.9)
    append d "compose pa values $na 0\ncompose pb values $nb 0\n"
    append d "let npt = [llength $pts]\nlet nsamp = [expr {max($nsamp,1)}]\nlet s = 0\n"
    if {$nsamp > 0} { append d "setseed $seed\n" }
    # replay of Monte Carlo sample 'skip' of this seed: draw and discard the ones before
    for {set i 0} {$i < $skip} {incr i} { append d "reset\n" }
    append d "while s < nsamp\n"
    if {$nsamp > 0} { append d "  reset\n" }
    append d "  let k = 0\n  while k < npt\n"
    append d "    alter va dc = pa\[k\]\n    alter vs dc = pb\[k\]\n"
    # 0.1 ns steps: at 0.25 ns the comparator decision at 7 mV came out wrong numerically
    append d "    tran 0.1n [format %.2f $tend]n\n"
    append d "    meas tran o0 find v(out) at=[format %.2f [expr {[dict get $p rst]-0.5}]]n\n"
    append d "    meas tran o1 find v(out) at=[format %.2f [expr {$tend-0.3}]]n\n"
    # supply current of the cell over the search cycle: VDD plus the
    # precharge level's source (a regulator from VDD delivers the same charge)
    append d "    let itot = -vdd#branch - vpre#branch\n    meas tran iavg avg itot from=0 to=[format %.2f $tend]n\n"
    # the point is named by its index: a failed analysis leaves o0/o1 empty
    append d "    echo \"\$&s \$&k \$&o0 \$&o1 \$&iavg\" >> $resfile\n"
    append d "    destroy all\n    let k = k + 1\n  end\n  let s = s + 1\nend\nquit\n.endc\n.end\n"
    return $d
}
proc tb::skey {nsamp deck s} { if {$nsamp > 0} { return "$deck/$s" } else { return 0 } }
# run points at a corner (split over decks for MC); returns rows
# {sample va vb dout iavg}
proc tb::absdiff_run {Sl clabel dut pts dir nsamp seed} {
    array set S $Sl
    set c [bench::corner $clabel]
    set decks {}
    set base [string map {. _ - m} $clabel]
    if {$nsamp > 0} {
        # Monte Carlo: samples split over 8 decks, seeds 11..18, whatever the
        # number of cores (the sample set must not depend on the machine)
        set chunks [expr {min(8, $nsamp)}]
        for {set i 0} {$i < $chunks} {incr i} {
            set ns [expr {$nsamp/$chunks + ($i < $nsamp%$chunks)}]
            file delete [file join $dir ${base}_$i.res]
            dict set decks ${base}_$i [list $pts [tb::absdiff_deck $Sl $c $dut $pts $ns [expr {$seed + $i}] ${base}_$i.res] $ns]
        }
    } else {
        # corners: points split over decks
        set chunks [expr {min($bench::jobs, [llength $pts])}]
        for {set i 0} {$i < $chunks} {incr i} {
            set sub {}
            for {set k $i} {$k < [llength $pts]} {incr k $chunks} { lappend sub [lindex $pts $k] }
            file delete [file join $dir ${base}_$i.res]
            dict set decks ${base}_$i [list $sub [tb::absdiff_deck $Sl $c $dut $sub 0 0 ${base}_$i.res] 1]
        }
    }
    set texts {}
    dict for {n v} $decks { dict set texts $n [lindex $v 1] }
    bench::run $dir $texts
    set rows {}; set failed {}
    set i 0
    foreach name [dict keys $decks] {
        lassign [dict get $decks $name] sub - nsd
        set seen {}
        foreach r [bench::rows [file join $dir $name.res]] {
            lassign $r s k o0 o1 ia
            if {![string is double -strict $s] || ![string is double -strict $k]} continue
            dict set seen [expr {int($s)}],[expr {int($k)}] 1
            lassign [lindex $sub [expr {int($k)}]] a b
            if {[llength $r] != 5 || ![string is double -strict $o1] || ![string is double -strict $o0]} {
                # ngspice stalled ("timestep too small"): retry this point alone,
                # for Monte Carlo with the same sample replayed
                lappend failed [list $i $name [expr {int($s)}] $a $b [expr {int($k)}]]
                continue
            }
            # sample key deck/sample: a string, never through expr ("0.10" became 0.1
            # there, merging sample 10 into sample 1)
            lappend rows [list [tb::skey $nsamp $i [expr {int($s)}]] $a $b [expr {$o1-$o0}] $ia]
        }
        # points with no row at all (ngspice died inside the deck): retried too
        for {set s 0} {$s < $nsd} {incr s} {
            for {set k 0} {$k < [llength $sub]} {incr k} {
                if {![dict exists $seen $s,$k]} { lassign [lindex $sub $k] a b; lappend failed [list $i $name $s $a $b $k] }
            }
        }
        incr i
    }
    set retry {}
    foreach f $failed {
        lassign $f i name s a b k
        set rn ${name}_retry_${s}_${k}_[string map {. p} $a]_[string map {. p} $b]
        file delete [file join $dir $rn.res]
        set ns [expr {$nsamp > 0 ? 1 : 0}]
        dict set retry $rn [tb::absdiff_deck $Sl $c $dut [list [list $a $b]] $ns [expr {$seed + $i}] $rn.res 1 $s]
        dict set rinfo $rn $f
    }
    if {[dict size $retry]} { bench::run $dir $retry }
    dict for {rn f} [expr {[dict size $retry] ? $rinfo : {}}] {
        lassign $f i name s a b k
        set r [lindex [bench::rows [file join $dir $rn.res]] 0]
        lassign $r - - o0 o1 ia
        if {[llength $r] != 5 || ![string is double -strict $o1] || ![string is double -strict $o0]} {
            set ns [expr {$nsamp > 0 ? 1 : 0}]
            file delete [file join $dir ${rn}_trap.res]
            bench::run $dir [dict create ${rn}_trap [tb::absdiff_deck $Sl $c $dut [list [list $a $b]] $ns [expr {$seed + $i}] ${rn}_trap.res 2 $s]]
            set r [lindex [bench::rows [file join $dir ${rn}_trap.res]] 0]
            lassign $r - - o0 o1 ia
        }
        if {[llength $r] != 5 || ![string is double -strict $o1] || ![string is double -strict $o0]} { error "$rn: point $a $b failed three times" }
        lappend rows [list [tb::skey $nsamp $i $s] $a $b [expr {$o1-$o0}] $ia]
    }
    if {[llength $failed]} { puts "absdiff at $clabel: [llength $failed] point(s) retried with reltol=5e-5" }
    if {[llength $rows] != [llength $pts]*max(1,$nsamp)} {
        error "absdiff at $clabel: [llength $rows] of [expr {[llength $pts]*max(1,$nsamp)}] points came back"
    }
    return $rows
}
# transfer figures of one sample's rows: gain, offset, NL % FS, asymmetry mV
proc tb::transfer_figs {rows} {
    set xs {}; set ys {}
    foreach r $rows { lassign $r - a b o; lappend xs [expr {abs($a-$b)}]; lappend ys $o; set out([format %.4f,%.4f $a $b]) $o }
    lassign [bench::fit $xs $ys] g ic dev
    set fs [expr {$g*1.2}]
    set asym 0
    foreach r $rows {
        lassign $r - a b o
        set k [format %.4f,%.4f $b $a]
        if {[info exists out($k)]} { set asym [expr {max($asym, abs($o - $out($k)))}] }
    }
    # a dead cell (no slope) has no full scale: report it as 100 % FS off
    if {$fs <= 1e-6} { return [dict create gain $g offset_mV [expr {$ic*1e3}] nl_pct 100.0 asym_mV [expr {1e3*$asym}]] }
    dict create gain $g offset_mV [expr {$ic*1e3}] nl_pct [expr {100.0*$dev/$fs}] asym_mV [expr {1e3*$asym/$g}]
}
proc tb::by_sample {rows} {
    set d {}
    foreach r $rows { dict lappend d [lindex $r 0] $r }
    return $d
}
# bench absdiff_transfer (+ absdiff_range): NL, asymmetry, gain, range
proc tb::absdiff_transfer {Sl clabel netlist fault dir resdir opts} {
    array set S $Sl
    lassign [bench::prep $clabel $netlist $fault $dir] c dut tag
    if {[dict get $c mc] > 0} {
        set kind [expr {[dict get $opts points] eq "transfer" ? "transfer_mc" : [dict get $opts points]}]
        set rows [tb::absdiff_run $Sl $clabel $dut [tb::absdiff_points $kind 0] $dir [dict get $c mc] [dict get $opts seed]]
        set asym {}; set nl {}
        dict for {s r} [tb::by_sample $rows] { lappend asym [dict get [tb::transfer_figs $r] asym_mV] }
        set figs [dict create asym_mV [tcl::mathfunc::max {*}$asym] asym_mean_mV [math::statistics::mean $asym] \
            asym_sigma_mV [math::statistics::stdev $asym] samples [llength $asym]]
        results::write [results::path $resdir absdiff_transfer $tag $clabel] absdiff_transfer $tag $clabel $figs
        return $figs
    }
    set kind [dict get $opts points]
    set rows [tb::absdiff_run $Sl $clabel $dut [tb::absdiff_points $kind [dict get $opts grid]] $dir 0 0]
    set figs [tb::transfer_figs $rows]
    # informational: the cell's supply current over one search cycle, worst
    # operand pair (the per-word row is measured on the word, issue 4)
    set imax 0
    foreach r $rows { set ia [lindex $r 4]; if {[string is double -strict $ia]} { set imax [expr {max($imax, $ia)}] } }
    dict set figs i_cell_uA [expr {$imax*1e6}]
    results::write [results::path $resdir absdiff_transfer $tag $clabel] absdiff_transfer $tag $clabel $figs
    # range (the operand grid only): widest [lo, hi] inside the tested 0.3..1.5 V
    # whose points meet the NL limit
    if {$kind ne "transfer"} { return $figs }
    set lim [dict get $opts nl_limit]
    set lo 0.3; set hi 1.5
    while {$hi - $lo > 0.2} {
        set sub {}; set dv {}
        foreach r $rows {
            lassign $r - a b
            if {min($a,$b) >= $lo-1e-9 && max($a,$b) <= $hi+1e-9} { lappend sub $r; lappend dv [format %.3f [expr {abs($a-$b)}]] }
        }
        # a range needs at least three distinct differences to fit a line
        if {[llength [lsort -unique $dv]] < 3} { set lo 1.5; set hi 0.3; break }
        if {[dict get [tb::transfer_figs $sub] nl_pct] <= $lim} break
        if {$lo < 1.5 - $hi} { set hi [expr {$hi-0.1}] } else { set lo [expr {$lo+0.1}] }
    }
    results::write [results::path $resdir absdiff_range $tag $clabel] absdiff_range $tag $clabel \
        [dict create range_lo $lo range_hi $hi]
    return $figs
}
# bench absdiff_resolution: smallest step (2, 5, 10, 20 mV) whose output step
# exceeds 3 x (offset spread + kT/C noise), at |dV| = 0 and 0.5 V; offset
# spread: the spread of the dV = 0 output over levels (corners) or its
# sigma over samples (Monte Carlo)
proc tb::absdiff_resolution {Sl clabel netlist fault dir resdir opts} {
    array set S $Sl
    lassign [bench::prep $clabel $netlist $fault $dir] c dut tag
    set kind [expr {[dict get $opts points] eq "resolution_ci" ? "resolution_ci" : "resolution"}]
    lassign [tb::resolution_plan $kind] bases steps
    set pts [tb::absdiff_points $kind 0]
    set rows [tb::absdiff_run $Sl $clabel $dut $pts $dir [dict get $c mc] [dict get $opts seed]]
    set T [expr {[dict get $c temp] + 273.15}]
    # kT/C of the four sampling events on C1 (docs/sizing.md), output-referred at gain 1
    set vn [expr {sqrt(4*1.380649e-23*$T/$S(c12_F))}]
    set zeros {}
    foreach r $rows { lassign $r s a b o; if {abs($a-$b) < 1e-9} { lappend zeros $o } }
    set spread [expr {[dict get $c mc] > 0 ? 3*[math::statistics::stdev $zeros] : [tcl::mathfunc::max {*}$zeros] - [tcl::mathfunc::min {*}$zeros]}]
    set err [expr {$spread + 3*$vn}]
    set res 1e3
    foreach dmv $steps {
        set d [expr {$dmv*1e-3}]; set ok 1
        dict for {s rs} [tb::by_sample $rows] {
            foreach base $bases {
                lassign $base a b
                set o0 ""; set od ""
                foreach r $rs {
                    lassign $r - ra rb o
                    if {abs($ra-$a) < 1e-9 && abs($rb-$b) < 1e-9} { set o0 $o }
                    if {abs($ra-$a) < 1e-9 && abs(abs($rb-$b)-$d) < 1e-9} { set od $o }
                }
                # every step widens |va - vb|: the output must rise by more than the error
                set step [expr {$od - $o0}]
                if {$step <= $err} { set ok 0 }
            }
        }
        if {$ok} { set res $dmv; break }
    }
    set figs [dict create resolved_mV $res err_mV [expr {$err*1e3}] spread_mV [expr {$spread*1e3}] noise_mV [expr {$vn*1e3}]]
    results::write [results::path $resdir absdiff_resolution $tag $clabel] absdiff_resolution $tag $clabel $figs
    return $figs
}

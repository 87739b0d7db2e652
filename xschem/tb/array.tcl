# Benches of the 8x4 array (array8x4), ngspice fallback runner: the
# transistor-level write-and-read pattern test and the search decision time.
# Bench-only sources (say so): supplies and bias references (bench::supplies),
# the write drivers on wl0..wl3 with the address and wen, and the search
# phases (reset, sample, swap/integrate, WTA release). The array itself holds
# the decoder, the stores, the words, the WTA and the encoder.
#
# One deck per case (tests/cases, cases.tcl), in one of two forms:
#  preset (search_timing): the eight stored vectors are the storage nodes'
#    initial condition (.ic, what a write leaves), then one search;
#  write (array_write): the vectors are written word by word through the
#    decoder and the storage switches (wl driven, wen pulsed, then parked at
#    park_V), held, refreshed (every word rewritten through the same path, as
#    a refresh controller would), then one search.
# The operating point of the full array does not converge from scratch in
# ngspice (gmin and source stepping fail after minutes: 32 bistable SR
# latches, floating storage nodes): a first deck per corner finds it with
# gmin 1e-9 and writes it (wrnodev); the case decks use it as .nodeset and
# run at the normal gmin.
# Search start T0 = start of the precharge; the word phases are bench::phases
# shifted by T0; the WTA reset wrst is released wta_lead ns before the
# integrate phase ends (the WTA tracks the settling tail of the word outputs;
# its decision, ~30 ns, overlaps the end of the integration).
# Decision instant: the last crossing of VDD/2 after T0 by any of win0..7,
# y0..y2, valid, with the final state one-hot on the expected winner (for a
# tie, any of the tied words), the encoded address equal to it and valid
# high. t_decision_ns = that instant - T0, worst over the cases; a wrong or
# unfinished case counts 1000 ns and is listed (figure wrong).
# Figures (bench search_timing, array_write): t_decision_ns, cases, wrong;
# i_arr_word_uA: the array's supply current per word over one search cycle
# (VDD + precharge supply over T0 .. T0 + the word bench's period, the phase
# sources' rising-edge charge per cycle added, / 8), worst case; per case
# t_dec_<case>_ns and i_arr_word_<case>_uA; i_idle_arr_word_uA: the
# operating point's static current (phases parked as between searches) / 8.
# Cost: ~1 min for the operating point, ~0.7 s per simulated ns (tt, one
# core): ~4 min per preset case, ~15 min for a written case.
source [file join $::root scripts cases.tcl]

# write slot per word: a search's sample phase (precharge, then the
# followers settle with the switch on), wen falling when a search's p1 falls:
# the follower's source then stands where it stands at the end of every
# search's sample phase, so its gate share of the stored charge is the same
# (a write that ended on a still-rising follower carried +25 mV onto the
# value, docs/design.md); then 5 ns parked
proc tb::arr_slot {Sl} { expr {[dict get [bench::phases $Sl] p1] + 5.0} }
set tb::arr_hold 50.0
# the search's phase sources (their rising-edge charge is the drivers' share of the current)
set tb::arr_phase_srcs {vrst vwrst vpreb vp1 vp1b vclk vstb vp2 vp2b}
# numbers in a result row: 12 x {end rise fall}, 8 x {d0 d1}, iarr, qph
set tb::arr_rowlen 54
set tb::wta_lead 15.0

# times (ns) of one case: write0, refresh0, T0, end
proc tb::arr_times {Sl form} {
    array set S $Sl
    set p [bench::phases $Sl]
    set tw0 2.0
    set tw [tb::arr_slot $Sl]
    set tr0 [expr {$tw0 + 8*$tw + $tb::arr_hold}]
    set T0 [expr {$form eq "write" ? $tr0 + 8*$tw + 5.0 : 5.0}]
    set tend [expr {$T0 + [dict get $p end] + $S(t_wta_s)*1e9 + 10.0}]
    list $tw0 $tr0 $T0 $tend
}
# pwl text of a node that takes values vals[k] from times ts[k] (edge tr)
proc tb::pwl {name node v0 ts vals {tr 0.5}} {
    set s "$name $node 0 pwl(0 $v0"
    set prev $v0
    foreach t $ts v $vals {
        append s " [format %.2f $t]n $prev [format %.2f [expr {$t+$tr}]]n $v"
        set prev $v
    }
    # no r=: ngspice repeats a PWL with r=0 from t = 0 after its last point
    # (the address lines went back to word 0 during the last refresh slot
    # and word 0 took word 7's vector)
    return "$s)\n"
}
# form op: the operating-point deck (no case: search lines and stored
# values at park_V), writes the node voltages to resfile
proc tb::arr_deck {Sl c dut cs resfile form {nodeset ""} {retry 0}} {
    array set S $Sl
    set V $S(vdd_V); set park $S(park_V)
    lassign [tb::arr_times $Sl $form] tw0 tr0 T0 tend
    # write form: gmin 1e-15 as in the droop bench (the default 1e-12 S at every
    # junction leaks the storage nodes by ~80 mV/us, a leak the devices do not
    # have, over the ~1 us of writing, holding and refreshing)
    set d [bench::header $c "array8x4 [expr {$form eq "op" ? "operating point" : "$form ([dict get $cs name])"}]" [expr {$form eq "write" ? 1e-15 : 1e-12}]]
    if {$form eq "op"} { append d ".option gmin=1e-9\n" }
    # retries as in absdiff: tighter reltol, then trap + 1 pS to ground
    if {$retry == 1} { append d ".option reltol=5e-5\n" }
    if {$retry == 2} { append d ".option reltol=5e-5 method=trap rshunt=1e12\n" }
    append d ".include $dut\n" [bench::supplies $Sl]
    if {$nodeset ne ""} { append d ".include $nodeset\n" }
    if {$form eq "write"} {
        # before the first write the storage nodes sit at the park level
        # (floating, they leave the operating point without a solution)
        for {set w 0} {$w < 8} {incr w} { foreach k {0 1 2 3} { append d ".ic v(xa.xxw$w.m$k)=$park\n" } }
    } else {
        # no write: address 0, wen low, write lines parked; preset form: the
        # stored values as the storage nodes' initial condition
        append d "va0 a0 0 0\nva1 a1 0 0\nva2 a2 0 0\nvwen wen 0 0\n"
        foreach k {0 1 2 3} { append d "vwl$k wl$k 0 $park\n" }
        for {set w 0} {$w < 8} {incr w} {
            foreach k {0 1 2 3} {
                set v [expr {$form eq "op" ? $park : [lindex [dict get $cs words_mV] $w $k]/1000.0}]
                append d ".ic v(xa.xxw$w.m$k)=$v\n"
            }
        }
    }
    if {$form eq "op"} {
        foreach k {0 1 2 3} { append d "vs$k s$k 0 $park\n" }
        # op form only (an initial guess, never a measured deck): op ignores .ic, and
        # a floating storage node beside its dummy (d = s on the node) leaves gmin
        # and source stepping without a solution; 1 GOhm to the park level holds it
        append d "vpark vpark 0 $park\n"
        for {set w 0} {$w < 8} {incr w} { foreach k {0 1 2 3} { append d "rop$w$k xa.xxw$w.m$k vpark 1e9\n" } }
        set p [bench::phases $Sl]
        append d "vrst rst 0 $V\nvwrst wrst 0 $V\nvpreb preb 0 $V\nvp1 p1 0 $V\nvp1b p1b 0 0\nvclk clk 0 0\nvstb stb 0 0\nvp2 p2 0 0\nvp2b p2b 0 $V\n"
        append d "xa s0 s1 s2 s3 wl0 wl1 wl2 wl3 a0 a1 a2 wen win0 win1 win2 win3 win4 win5 win6 win7 y0 y1 y2 valid vref p1 p1b p2 p2b preb clk stb rst wrst vbp vpre vbn vcn vcp vdd 0 array8x4\n"
        # the array's static supply current with the phases parked (no search running):
        # the independent check of the word bench's idle current
        append d ".control\nset num_threads=1\nset noaskquit\nop\nwrnodev $resfile\nlet iop = -vdd#branch - vpre#branch\necho \"\$&iop\" > [file rootname $resfile].iop\nquit\n.endc\n.end\n"
        return $d
    }
    # write and refresh: per word an address slot; wl carries the word's
    # value during its slot and the park level between slots
    set words [dict get $cs words_mV]
    if {$form eq "write"} {
    foreach k {0 1 2 3} { set wt($k) {}; set wv($k) {} }
    set at {}; set a0 {}; set a1 {}; set a2 {}; set et {}; set ev {}; set pt {}; set pv {}
    set tw [tb::arr_slot $Sl]; set p [bench::phases $Sl]
    foreach t0 [list $tw0 $tr0] {
        for {set w 0} {$w < 8} {incr w} {
            set ts [expr {$t0 + $w*$tw}]
            lappend at $ts
            lappend a0 [expr {($w & 1) ? $V : 0}]; lappend a1 [expr {($w & 2) ? $V : 0}]; lappend a2 [expr {($w & 4) ? $V : 0}]
            foreach k {0 1 2 3} {
                lappend wt($k) $ts [expr {$ts + [dict get $p p1] + 3.0}]
                lappend wv($k) [expr {[lindex $words $w $k]/1000.0}] $park
            }
            lappend et [expr {$ts + 0.5}] [expr {$ts + [dict get $p p1]}]
            lappend ev $V 0
            # the precharge of every word, as in a search
            lappend pt [expr {$ts + [dict get $p pre0]}] [expr {$ts + [dict get $p pre1]}]; lappend pv 0 $V
        }
    }
    append d [tb::pwl va0 a0 0 $at $a0] [tb::pwl va1 a1 0 $at $a1] [tb::pwl va2 a2 0 $at $a2]
    append d [tb::pwl vwen wen 0 $et $ev]
    foreach k {0 1 2 3} { append d [tb::pwl vwl$k wl$k $park $wt($k) $wv($k)] }
    }
    # search lines: the search vector from the start (they are the follower
    # gates only; a search can be applied any time before the sample ends)
    foreach k {0 1 2 3} { append d "vs$k s$k 0 [expr {[lindex [dict get $cs search_mV] $k]/1000.0}]\n" }
    # search phases, bench::phases shifted by T0
    set p [bench::phases $Sl]
    foreach k {pre0 pre1 rst p1 clk0 clk1 p2a p2b} { set $k [expr {$T0 + [dict get $p $k]}] }
    set wr [expr {$p2b - $tb::wta_lead}]
    append d [bench::pulse vrst rst $V 0 $rst 1e6] [bench::pulse vwrst wrst $V 0 $wr 1e6]
    if {$form eq "write"} {
        lappend pt $pre0 $pre1; lappend pv 0 $V
        append d [tb::pwl vpreb preb $V $pt $pv 2.0]
    } else {
        append d [bench::pulse vpreb preb $V 0 $pre0 $pre1 2.0]
    }
    append d [bench::pulse vp1 p1 $V 0 $p1 1e6] [bench::pulse vp1b p1b 0 $V $p1 1e6]
    append d [bench::pulse vclk clk 0 $V $clk0 $clk1] [bench::pulse vstb stb 0 $V [expr {$clk0+1.5}] $clk1]
    append d [bench::pulse vp2 p2 0 $V $p2a 1e6] [bench::pulse vp2b p2b $V 0 $p2a 1e6]
    append d "xa s0 s1 s2 s3 wl0 wl1 wl2 wl3 a0 a1 a2 wen win0 win1 win2 win3 win4 win5 win6 win7 y0 y1 y2 valid vref p1 p1b p2 p2b preb clk stb rst wrst vbp vpre vbn vcn vcp vdd 0 array8x4\n"
    append d ".control\nset num_threads=1\nset noaskquit\ntran 0.2n [format %.2f $tend]n\n"
    set out ""
    set th [expr {$V/2}]
    set sigs {win0 win1 win2 win3 win4 win5 win6 win7 y0 y1 y2 valid}
    foreach n $sigs {
        append d "let r_$n = 0\nlet f_$n = 0\n"
        append d "meas tran rr_$n when v($n)=$th rise=last from=[format %.2f $T0]n\n"
        append d "meas tran ff_$n when v($n)=$th fall=last from=[format %.2f $T0]n\n"
        append d "if length(rr_$n) > 0\n  let r_$n = rr_$n\nend\nif length(ff_$n) > 0\n  let f_$n = ff_$n\nend\n"
        append d "meas tran e_$n find v($n) at=[format %.2f [expr {$tend-0.5}]]n\n"
        append out " \$&e_$n \$&r_$n \$&f_$n"
    }
    # the word outputs at the end of integration (diagnostics: L1 per word)
    for {set w 0} {$w < 8} {incr w} {
        append d "meas tran d0_$w find v(xa.d$w) at=[format %.2f [expr {$rst-0.5}]]n\n"
        append d "meas tran d1_$w find v(xa.d$w) at=[format %.2f [expr {$p2b-0.3}]]n\n"
        append out " \$&d0_$w \$&d1_$w"
    }
    # supply current over one search cycle from T0 (word bench's period): VDD and the
    # precharge supply (a regulator from VDD), and the charge the ideal phase sources
    # deliver on their rising edges (what a CMOS driver draws from VDD for them)
    set tq0 [format %.2f $T0]; set tq1 [format %.2f [expr {$T0 + [tb::word_period $Sl]}]]
    append d "let itot = -vdd#branch - vpre#branch\nmeas tran iarr avg itot from=${tq0}n to=${tq1}n\nlet qph = 0\n"
    foreach v $tb::arr_phase_srcs {
        append d "let i_$v = -$v#branch\nlet p_$v = i_$v * (i_$v gt 0)\nmeas tran q_$v integ p_$v from=${tq0}n to=${tq1}n\nlet qph = qph + q_$v\n"
    }
    append out " \$&iarr \$&qph"
    append d "echo \"[string trim $out]\" > $resfile\nquit\n.endc\n.end\n"
    return $d
}
# operating point of the array at a corner -> .nodeset file (see above)
proc tb::arr_nodeset {Sl clabel c dut dir} {
    set n arr_op_[string map {. _ - m} $clabel]
    # away from typical the operating point converges only from a guess:
    # typical's (found first, if not there yet)
    set guess ""
    set typ [dict get [spec_check::conditions [file join $::root spec spec.tcl]] typical]
    if {$clabel ne $typ} {
        set guess [file normalize [file join $dir arr_op_[string map {. _ - m} $typ].inc]]
        if {![file exists $guess]} { tb::arr_nodeset $Sl $typ [bench::corner $typ] $dut $dir }
    }
    file delete [file join $dir $n.ns]
    bench::run $dir [dict create $n [tb::arr_deck $Sl $c $dut {} $n.ns op $guess]]
    set f [file join $dir $n.ns]
    if {![file exists $f]} { error "array operating point at $clabel did not converge (see $n.log)" }
    set ch [open $f]; set t [read $ch]; close $ch
    set out [file join $dir $n.inc]
    set ch [open $out w]
    foreach l [split $t \n] { if {[string match ".ic *" $l]} { puts $ch ".nodeset [string range $l 4 end]" } }
    close $ch
    return [file normalize $out]
}
proc tb::search_timing {Sl clabel netlist fault dir resdir opts} {
    tb::arr_bench search_timing preset $Sl $clabel $netlist $fault $dir $resdir $opts
}
# the write-and-read test: by default one case per kind's first CI case
# (-points all: every case), stored through the switches
proc tb::array_write {Sl clabel netlist fault dir resdir opts} {
    tb::arr_bench array_write write $Sl $clabel $netlist $fault $dir $resdir $opts
}
# a result row is usable: arr_rowlen numbers, and the transient ran (the word
# outputs are not all 0: ngspice's failed measures print 0)
proc tb::arr_rowok {r} {
    if {[llength $r] != $tb::arr_rowlen} { return 0 }
    foreach x $r { if {![string is double -strict $x]} { return 0 } }
    expr {[lindex $r 36] != 0}
}
proc tb::arr_bench {bname form Sl clabel netlist fault dir resdir opts} {
    array set S $Sl
    set V $S(vdd_V)
    lassign [bench::prep $clabel $netlist $fault $dir] c dut tag
    if {[dict get $c mc] > 0} { error "$bname: no Monte Carlo form (see wta_resolution)" }
    # -points: all, ci (the CI subset) or a list of case names
    set pts [dict get $opts points]
    set dirc [file join $::root tests cases]
    switch -- $pts {
        all { set files [cases::list $dirc] }
        ci - transfer { set files [cases::list $dirc -ci] }
        default { set files [lmap n $pts { file join $dirc $n.case }] }
    }
    lassign [tb::arr_times $Sl $form] - - T0 tend
    set ns [tb::arr_nodeset $Sl $clabel $c $dut $dir]
    # idle: the operating point's static current (phases parked, WTA in reset) / 8
    set iopf [file join $dir arr_op_[string map {. _ - m} $clabel].iop]
    set iidle ""
    if {[file exists $iopf]} { set ch [open $iopf]; set iidle [string trim [read $ch]]; close $ch }
    set decks {}; set css {}
    set base arr_[string map {. _ - m} $clabel]
    foreach f $files {
        set cs [cases::read $f]
        set n ${base}_[dict get $cs name]
        file delete [file join $dir $n.res]
        dict set decks $n [tb::arr_deck $Sl $c $dut $cs $n.res $form $ns]
        dict set css $n $cs
    }
    bench::run $dir $decks
    # a case whose transient stopped (timestep too small) is rerun alone,
    # tighter, then with trap
    set rows {}
    dict for {n cs} $css {
        set r [lindex [bench::rows [file join $dir $n.res]] 0]
        foreach lvl {1 2} {
            if {[tb::arr_rowok $r]} break
            puts "$bname at $clabel: [dict get $cs name] retried (level $lvl)"
            file delete [file join $dir ${n}_r$lvl.res]
            bench::run $dir [dict create ${n}_r$lvl [tb::arr_deck $Sl $c $dut $cs ${n}_r$lvl.res $form $ns $lvl]]
            set r [lindex [bench::rows [file join $dir ${n}_r$lvl.res]] 0]
        }
        dict set rows $n $r
    }
    set worst 0; set wrong {}; set lines {}; set pcf {}; set imax 0
    dict for {n cs} $css {
        set r [dict get $rows $n]
        if {[llength $r] != $tb::arr_rowlen} { error "$bname at $clabel: bad row for [dict get $cs name]: '$r'" }
        foreach x $r { if {![string is double -strict $x]} { error "$bname at $clabel: analysis failed for [dict get $cs name]: '$r'" } }
        set acc [dict get $cs accept]
        set hi {}; set t 0
        for {set i 0} {$i < 12} {incr i} {
            lassign [lrange $r [expr {3*$i}] [expr {3*$i+2}]] e rr ff
            if {$i < 8 && $e > $V/2} { lappend hi $i }
            if {$i >= 8} { set bit($i) [expr {$e > $V/2}] }
            set t [expr {max($t, $rr, $ff)}]
        }
        set adr [expr {$bit(8) + 2*$bit(9) + 4*$bit(10)}]
        set ok [expr {[llength $hi] == 1 && [lindex $hi 0] in $acc && $adr == [lindex $hi 0] && $bit(11)}]
        set td [expr {$t*1e9 - $T0}]
        if {!$ok} { lappend wrong [dict get $cs name]; set td 1000 }
        set worst [expr {max($worst, $td)}]
        # the array's supply current per word over the search cycle: VDD + precharge,
        # plus the phase sources' rising-edge charge per cycle
        lassign [lrange $r end-1 end] iarr qph
        set iw [expr {($iarr + $qph/([tb::word_period $Sl]*1e-9))/8.0*1e6}]
        dict set pcf t_dec_[dict get $cs name]_ns $td
        dict set pcf i_arr_word_[dict get $cs name]_uA $iw
        set imax [expr {max($imax, $iw)}]
        set l1 {}
        for {set w 0} {$w < 8} {incr w} { lappend l1 [format %.1f [expr {([lindex $r [expr {37+2*$w}]] - [lindex $r [expr {36+2*$w}]])*1e3}]] }
        lappend lines "[dict get $cs name] expect [join $acc ,] got [join $hi ,] adr $adr valid $bit(11) t [format %.1f $td] ns i/word [format %.2f $iw] uA out-ref(mV) $l1"
    }
    set f [open [file join $dir search_[string map {. _ - m} $clabel].txt] w]; puts $f [join $lines \n]; close $f
    foreach l $lines { puts "  $l" }
    set figs [dict merge [dict create t_decision_ns $worst cases [dict size $css] wrong [llength $wrong] i_arr_word_uA $imax] $pcf]
    if {[string is double -strict $iidle]} { dict set figs i_idle_arr_word_uA [expr {$iidle/8.0*1e6}] }
    if {[llength $wrong]} { puts "$bname $clabel: wrong or unfinished: [join $wrong {, }]" }
    results::write [results::path $resdir $bname $tag $clabel] $bname $tag $clabel $figs
    return $figs
}

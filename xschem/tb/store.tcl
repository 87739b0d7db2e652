# Bench of the storage element (store): droop. Writes 0.3, 0.9 and 1.5 V
# (three copies, each loaded by a slice, i.e. the follower gate it feeds)
# for 1 us (the follower's source must follow: it pulls up with its bias
# current only), parks the write line at park_V, holds 1 ms.
# Droop = |V(1 ms after the write) - V written|, the injection pedestal included.
proc tb::store_deck {Sl c dut resfile} {
    array set S $Sl
    set V $S(vdd_V)
    set d [bench::header $c "store droop bench" 1e-15]
    append d ".include $dut\n" [bench::supplies $Sl]
    # search phases idle: followers biased, switches open
    append d "vp1 p1 0 0\nvp1b p1b 0 $V\nvp2 p2 0 0\nvp2b p2b 0 $V\nvpreb preb 0 $V\nvclk clk 0 0\nvstb stb 0 0\nvva va 0 0.9\n"
    append d [bench::pulse vwe we 0 $V 10 1000]
    # web for the storage dummies from the word's own inverter cell
    append d "xwi we web vdd 0 inv\n"
    set i 0
    foreach v {0.3 0.9 1.5} {
        # the write line carries the value, then returns to the park level
        append d "vwl$i wl$i 0 pwl(0 $v 1020n $v 1030n $S(park_V))\n"
        append d "xst$i wl$i we web vs$i 0 store\n"
        append d "xsl$i va vs$i vref vref p1 p1b p2 p2b preb clk stb vbp vbn vpre vdd 0 slice\n"
        incr i
    }
    # uic: at gmin 1e-15 (leakage-accurate) the slice's operating point does
    # not converge at some corners; the 1 us write settles every node from
    # zero instead (tt: within 0.04 mV of the op-started run)
    append d ".control\nset num_threads=1\nset noaskquit\ntran 1n 1.0012m 0 2u uic\n"
    set i 0
    foreach v {0.3 0.9 1.5} {
        append d "meas tran h$i find v(vs$i) at=1010n\nmeas tran e$i find v(vs$i) at=1.0011m\n"
        append d "echo \"$v \$&h$i \$&e$i\" >> $resfile\n"
        incr i
    }
    append d "quit\n.endc\n.end\n"
    return $d
}
proc tb::store_droop {Sl clabel netlist fault dir resdir opts} {
    array set S $Sl
    lassign [bench::prep $clabel $netlist $fault $dir] c dut tag
    set name droop_[string map {. _ - m} $clabel]
    file delete [file join $dir $name.res]
    bench::run $dir [dict create $name [tb::store_deck $Sl $c $dut $name.res]]
    set rows [bench::rows [file join $dir $name.res]]
    if {[llength $rows] != 3} { error "store_droop at $clabel: [llength $rows] of 3 values came back" }
    set worst 0; set ped 0
    foreach r $rows {
        lassign $r v h e
        foreach x [list $h $e] { if {![string is double -strict $x]} { error "store_droop: bad row '$r'" } }
        set worst [expr {max($worst, abs($e-$v))}]
        set ped [expr {max($ped, abs($h-$v))}]
    }
    set figs [dict create droop_mV [expr {$worst*1e3}] pedestal_mV [expr {$ped*1e3}]]
    results::write [results::path $resdir store_droop $tag $clabel] store_droop $tag $clabel $figs
    return $figs
}

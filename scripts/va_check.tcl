# Cross-view check of the differencing cell (issue 6, first part): the behavioural view
# (va/absdiff.va through the wrapper va/cells_va.spice, parameters va/params*.inc) runs the
# SAME bench deck as the transistor view (tb::absdiff_deck of xschem/tb/absdiff.tcl, the
# absdiff_transfer operand grid), and its output (out at the end of the integrate phase minus
# out in reset) is compared with the transistor rows point by point, input-referred by the
# fitted gain (mV). Then a planted model fault (gain x 1.1 by default) must fail the same
# comparison. Also the store: the store_droop deck with the behavioural store (the slice
# loads stay transistors) against the store_droop rows.
#
#   tclsh scripts/va_check.tcl ?-corner mos_tt.cap_typ.27? ?-params va/params.inc?
#       ?-rows build/simfit? ?-xtor rows|run? ?-tpoints 4? ?-tol_mV 5? ?-store_tol_mV 0.1?
#       ?-fault {km_ad_gain 1.1}? ?-work build/vacheck?
# -xtor rows: transistor values from the fit's bench rows (-rows), transistor wall time from
#   a one-process run of the first -tpoints points; -xtor run: the transistor deck of all
#   points runs here in one process (both values and wall time from this run, ~10 s/point).
# Wall times: one ngspice process per view, same deck, same points, serial.
# Ends with "va_check: N passed, M failed" (exit 1 on any failure).
package require math::statistics
source [file join [file dirname [info script]] bench_lib.tcl]
source [file join $::root scripts va_lib.tcl]
namespace eval tb {}
source [file join $::root xschem tb absdiff.tcl]
source [file join $::root xschem tb store.tcl]

array set o [list -corner mos_tt.cap_typ.27 -params "" -rows build/simfit -xtor rows -tpoints 4 \
    -tol_mV 5 -store_tol_mV 0.1 -fault {km_ad_gain 1.1} -work build/vacheck -grid 7]
foreach {k v} $argv { if {![info exists o($k)]} { puts stderr "va_check: unknown option $k"; exit 2 }; set o($k) $v }
if {$o(-params) eq ""} {
    set o(-params) [file join $::root va [expr {$o(-corner) eq "mos_tt.cap_typ.27" ? "params.inc" : "params_[va::base $o(-corner)].inc"}]]
}
if {![file exists $o(-params)]} { puts stderr "va_check: no $o(-params) (make fit)"; exit 2 }
array set S [bench::sizes]
set Sl [array get S]
set c [bench::corner $o(-corner)]
set P [va::params $o(-params)]
set gain [dict get $P km_ad_gain]
set work [file normalize $o(-work)]
file mkdir $work
set pass 0; set fail 0
proc check {name ok msg} {
    if {$ok} { incr ::pass; puts "  ok   $name: $msg" } else { incr ::fail; puts "  FAIL $name: $msg" }
}
# run the absdiff bench deck on a DUT in one process: rows {va vb dout}, wall time
# idealbias 1: the bench's bias diodes (two kit transistors fed by current sources, which
# the behavioural cell ignores) replaced by fixed sources; everything else unchanged
proc run_absdiff {name dut pts osdi {idealbias 0}} {
    global Sl c work
    file delete [file join $work $name.res]
    set d [tb::absdiff_deck $Sl $c $dut $pts 0 0 $name.res]
    if {$idealbias} {
        set n 0
        foreach {pat rep} {{(?n)^ibp vbp 0 .*$} "vbp vbp 0 0" {(?n)^ibn vdd vbn .*$} "vbn vbn 0 0" {(?n)^xdb[pn] .*\n} ""} {
            incr n [regsub -all $pat $d $rep d]
        }
        if {$n != 4} { error "idealbias: the bench deck's bias lines changed ($n of 4 replaced)" }
    }
    set t [va::exec_deck $work $name $d $osdi]
    set rows {}
    if {[file exists [file join $work $name.res]]} {
        foreach r [bench::rows [file join $work $name.res]] {
            lassign $r s k o0 o1
            if {[string is double -strict $o0] && [string is double -strict $o1]} {
                lassign [lindex $pts [expr {int($k)}]] a b
                lappend rows [list $a $b [expr {$o1-$o0}]]
            }
        }
    }
    list $rows $t
}
proc key {a b} { format %.4f,%.4f $a $b }
# worst input-referred difference (mV) of rows against the transistor values
proc compare {rows} {
    global XT gain
    set mx 0; set at ""; set sum 0
    foreach r $rows {
        lassign $r a b y
        set e [expr {abs($y - [dict get $XT [key $a $b]])/$gain*1e3}]
        set sum [expr {$sum + $e*$e}]
        if {$e > $mx} { set mx $e; set at "$a/$b" }
    }
    list $mx $at [expr {sqrt($sum/max(1,[llength $rows]))}]
}

puts "va_check: absdiff at $o(-corner), params [file tail $o(-params)], grid $o(-grid)x$o(-grid) + 10 mV pairs"
set pts [tb::absdiff_points transfer $o(-grid)]
set bad [va::check_pins]
check pins [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad "; "] : "behavioural wrappers have the xschem cells' pins"}]

# behavioural view
set dut [va::dut $work $o(-params)]
lassign [run_absdiff beh $dut $pts 1] brows tbeh
check beh_rows [expr {[llength $brows] == [llength $pts]}] "behavioural deck: [llength $brows] of [llength $pts] points ([format %.2f $tbeh] s, one process)"
lassign [run_absdiff beh_ib $dut $pts 1 1] brows_ib tbeh_ib
set same [expr {[llength $brows_ib] == [llength $brows]}]
foreach r $brows q $brows_ib { if {$same && abs([lindex $r 2]-[lindex $q 2]) > 1e-6} { set same 0 } }
check beh_idealbias [expr {$same}] "same deck with the bias diodes as fixed sources: same outputs ([format %.2f $tbeh_ib] s)"

# transistor view
set xdut [bench::dut schematic "" $work]
if {$o(-xtor) eq "run"} {
    lassign [run_absdiff xtor $xdut $pts 0] xrows txt
    set ntx [llength $pts]
    set xsrc "this run"
} else {
    set xrows [va::absdiff_rows [file join $o(-rows) absdiff_transfer schematic] $o(-corner)]
    set ntx [expr {min($o(-tpoints), [llength $pts])}]
    lassign [run_absdiff xtor_time $xdut [lrange $pts 0 $ntx-1] 0] - txt
    set xsrc "bench rows under $o(-rows)"
}
set XT [dict create]
foreach r $xrows { lassign $r a b y; dict set XT [key $a $b] $y }
set missing [llength [lmap p $pts { lassign $p a b; if {[dict exists $XT [key $a $b]]} continue; set p }]]
check xtor_rows [expr {$missing == 0}] "transistor values for every point ($xsrc; $missing missing)"
if {$missing} { puts "va_check: $pass passed, [incr fail] failed"; exit 1 }

lassign [compare $brows] mx at rms
check absdiff_agree [expr {$mx <= $o(-tol_mV)}] [format "worst |beh - xtor| = %.2f mV input-referred at va/vb = %s (rms %.2f mV), limit %g mV" $mx $at $rms $o(-tol_mV)]
# the bench's own figures on both views
set fb [tb::transfer_figs [lmap r $brows { linsert $r 0 0 }]]
set fx [tb::transfer_figs [lmap r $xrows { linsert $r 0 0 }]]
foreach k {gain offset_mV nl_pct asym_mV} {
    puts [format "         %-10s behavioural %9.4f   transistor %9.4f" $k [dict get $fb $k] [dict get $fx $k]]
}
# speed: per point, one process each
set pb [expr {$tbeh/[llength $pts]}]; set px [expr {$txt/$ntx}]; set pbi [expr {$tbeh_ib/[llength $pts]}]
puts [format "         wall time: transistor %.2f s / %d points (%.2f s/point); behavioural %.2f s / %d points (%.3f s/point): ratio %.0fx" \
    $txt $ntx $px $tbeh [llength $pts] $pb [expr {$px/$pb}]]
puts [format "         behavioural with the bench bias diodes as fixed sources: %.2f s (%.3f s/point): ratio %.0fx" $tbeh_ib $pbi [expr {$px/$pbi}]]

# planted model fault: must fail the same comparison
if {[llength $o(-fault)]} {
    set fdut [va::dut $work $o(-params) $o(-fault)]
    lassign [run_absdiff beh_fault $fdut $pts 1] frows -
    lassign [compare $frows] fmx fat
    check planted_fault [expr {[llength $frows] == [llength $pts] && $fmx > $o(-tol_mV)}] \
        [format "model with %s: worst %.2f mV at %s, must exceed %g mV (the check fails it)" $o(-fault) $fmx $fat $o(-tol_mV)]
}

# store: store_droop deck, behavioural store (slice loads stay transistors)
set sdir [file join $o(-rows) store_droop schematic]
if {[catch {va::store_rows $sdir $o(-corner)} sr]} {
    check store_rows 0 $sr
} else {
    lassign $sr - - srows
    file delete [file join $work sbeh.res]
    set d [tb::store_deck $Sl $c $dut sbeh.res]
    set ts [va::exec_deck $work sbeh $d 1]
    set brs [expr {[file exists [file join $work sbeh.res]] ? [bench::rows [file join $work sbeh.res]] : {}}]
    if {[llength $brs] != [llength $srows]} {
        check store_agree 0 "behavioural store deck: [llength $brs] of [llength $srows] rows"
    } else {
        set mx 0; set txt {}
        foreach x $srows b $brs {
            lassign $x v h e; lassign $b - hb eb
            set mx [expr {max($mx, abs($hb-$h)*1e3, abs($eb-$e)*1e3)}]
            lappend txt [format "%.1f V: ped %.3f/%.3f, 1 ms %.3f/%.3f mV" $v [expr {($hb-$v)*1e3}] [expr {($h-$v)*1e3}] [expr {($eb-$v)*1e3}] [expr {($e-$v)*1e3}]]
        }
        check store_agree [expr {$mx <= $o(-store_tol_mV)}] [format "store_droop deck, beh/xtor: %s; worst %.3f mV, limit %g mV (%.1f s)" [join $txt {; }] $mx $o(-store_tol_mV) $ts]
    }
}
puts "va_check: $pass passed, $fail failed"
exit [expr {$fail > 0}]

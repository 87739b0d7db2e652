# make va: smoke deck of the behavioural models. Loads build/va/*.osdi (osdi lines in
# the deck directory's .spiceinit), instantiates the wrappers of va/cells_va.spice with
# va/params.inc, and checks the numbers against the fitted formulas evaluated in Tcl.
#   tclsh scripts/va_smoke.tcl ?-params va/params.inc? ?-work build/va/smoke?
# Ends with "va_smoke: N passed, M failed".
source [file join [file dirname [info script]] bench_lib.tcl]
source [file join $::root scripts va_lib.tcl]
array set o [list -params [file join $::root va params.inc] -work [file join $::root build va smoke]]
foreach {k v} $argv { if {![info exists o($k)]} { puts stderr "va_smoke: unknown option $k"; exit 2 }; set o($k) $v }
set P [va::params $o(-params)]
set pass 0; set fail 0
proc check {name ok msg} {
    if {$ok} { incr ::pass; puts "  ok   $name: $msg" } else { incr ::fail; puts "  FAIL $name: $msg" }
}
set bad [va::check_pins]
check pins [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad "; "] : "wrapper pins = xschem cell pins (store, absdiff)"}]
array set S [bench::sizes]
set V $S(vdd_V); set vr $S(vref_V)
set pts {{1.3 0.5} {0.5 1.3} {0.9 0.9} {1.5 0.3}}
set d "* behavioural smoke deck (make va)\n.include [file normalize $o(-params)]\n.include [file join $::root va cells_va.spice]\n"
append d ".option reltol=1e-5\nvdd vdd 0 $V\nvref vref 0 $vr\n"
append d [bench::pulse vp1 p1 $V 0 70 1e6] [bench::pulse vrst rst $V 0 68 1e6] [bench::pulse vp2 p2 0 $V 75 165]
set i 0
foreach p $pts {
    lassign $p a b
    append d "va$i va$i 0 $a\nvs$i vs$i 0 $b\nxd$i va$i vs$i out$i vref p1 0 p2 0 0 0 0 rst 0 0 0 0 0 vdd 0 absdiff\n"
    incr i
}
# store: write 1.2 V (wl from 0.3) while we is high, park wl at 0.9, hold 1 ms
append d [bench::pulse vwe we 0 $V 10 500]
append d "vwl wl 0 pwl(0 0.3 100n 0.3 101n 1.2 520n 1.2 530n 0.9)\nxst wl we web vst 0 store\n"
append d ".control\nset num_threads=1\nset noaskquit\ntran 0.1n 200n\n"
set i 0
foreach p $pts { append d "meas tran o$i find v(out$i) at=168n\necho \"ad $i \$&o$i\" >> smoke.res\n"; incr i }
append d "tran 1n 1.0005m 0 10n\nmeas tran h find v(vst) at=510n\nmeas tran tr find v(vst) at=499n\nmeas tran e find v(vst) at=1.0005m\n"
append d "echo \"st \$&tr \$&h \$&e\" >> smoke.res\nquit\n.endc\n.end\n"
file delete [file join $o(-work) smoke.res]
set t [va::exec_deck $o(-work) smoke $d 1]
set rows [expr {[file exists [file join $o(-work) smoke.res]] ? [bench::rows [file join $o(-work) smoke.res]] : {}}]
check run [expr {[llength $rows] == [llength $pts]+1}] "ngspice loaded the OSDI modules and ran ([format %.2f $t] s, log [file join $o(-work) smoke.log])"
foreach r $rows {
    if {[lindex $r 0] eq "ad"} {
        lassign $r - i y
        lassign [lindex $pts $i] a b
        set want [expr {$vr + [va::absdiff_eval $P $a $b]}]
        check absdiff_$i [expr {[string is double -strict $y] && abs($y-$want) < 1e-4}] "va=$a vs=$b: out $y, fitted formula [format %.6f $want]"
    } else {
        lassign $r - tr h e
        set ok [expr {[string is double -strict $e]}]
        check store_track [expr {$ok && abs($tr-1.2) < 1e-4}] "tracks wl with we high: $tr (wl 1.2)"
        set ped [expr {[dict get $P km_st_p0_2] + [dict get $P km_st_p1_2]*1.2}]
        check store_pedestal [expr {$ok && abs($h-1.2-$ped) < 2e-5}] "pedestal [format %.3f [expr {($h-1.2)*1e3}]] mV, fitted [format %.3f [expr {$ped*1e3}]] mV"
        set r [expr {[dict get $P km_st_r0_2] + [dict get $P km_st_r1_2]*$h}]
        set want [expr {$h + $r*(1.0005e-3 - 510e-9)}]
        check store_droop [expr {$ok && abs($e-$want) < 5e-6}] "after 1 ms: [format %.3f [expr {($e-$h)*1e3}]] mV, fitted [format %.3f [expr {($want-$h)*1e3}]] mV"
    }
}
puts "va_smoke: $pass passed, $fail failed"
exit [expr {$fail > 0}]

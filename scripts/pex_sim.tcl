# Post-layout re-simulation (issue 5): the storage element, differencing and WTA benches on the
# extracted netlist (bench::dut extracted: every laid-out cell as Magic extracted it, pex/run.tcl;
# absdiff itself has no layout yet, so it is the schematic absdiff around the extracted slice
# and ota; the WTA bench uses the extracted wta tiles, CI margin set) at the CI corners, then the
# spec check of the rows they measure. Fails when a row
# fails. With -schematic 1 the schematic runs too, on the same grid, and the report shows the
# two side by side (the measurement-note figures; not in CI, to keep its time down).
# Then a planted parasitic (2 fF write enable to stored node in a copy of the extraction) must
# fail the droop row at typical.
#   tclsh scripts/pex_sim.tcl ?-results results/pex? ?-jobs N? ?-grid 5? ?-schematic 0|1?
# (grid 5: the cell benches' CI grid, sim-test; the 3 x 3 grid hid the ss/85 C NL miss)
# Ends with "pex_sim: N passed, M failed, K open".
set root [file normalize [file join [file dirname [info script]] ..]]
# the CI corners: the spec's conditions (spec/spec.tcl)
source [file join $root scripts spec_check.tcl]
set COND [spec_check::conditions [file join $root spec spec.tcl]]
array set o [list -results results/pex -jobs "" -grid 5 -schematic 0 -corners [dict get $COND ci_corners]]
foreach {k v} $argv {
    if {![info exists o($k)]} { puts stderr "pex_sim: unknown option $k"; exit 2 }
    set o($k) $v
}
set corners $o(-corners)
set jobs [expr {$o(-jobs) eq "" ? "" : "-jobs $o(-jobs)"}]
set pass 0; set fail 0; set nopen 0
source [file join $root scripts ci_lib.tcl]
file delete -force $o(-results)
set nls [expr {$o(-schematic) ? {schematic extracted} : {extracted}}]
# the benches one after another (step waits), each the only user of build/pexsim/<bench>
foreach nl $nls {
    foreach {b extra} [list store_droop {} absdiff_transfer [list -grid $o(-grid)] wta_resolution {-points ci}] {
        lassign [step "$b $nl" [list tclsh $root/scripts/run_bench.tcl -bench $b -netlist $nl -corners $corners \
            -results $o(-results) -work [file join $root build pexsim] {*}$jobs {*}$extra]] rc
        if {$rc} { incr fail } else { incr pass }
    }
}
# every figure the benches measure at the corners (no Monte Carlo on the extracted netlist:
# the coverage step of `make test` judges those, and the open list holds them)
lassign [step "spec check, [join $nls { + }] (grid $o(-grid))" [list tclsh $root/scripts/spec_check.tcl -spec $root/spec/spec.tcl \
    -results $o(-results) -netlist {*}$nls -corners $corners -figures {range_lo range_hi nl_pct asym_mV droop_mV wta_margin_mV}]] rc out
# passes on real figures with no FAIL (listed misses are OPEN)
if {$rc == 0 && [regexp {spec_check: (\d+) passed, 0 failed, (\d+) open} $out -> n k] && $n > 0} { incr pass } else { incr fail }
if {[info exists k] && $k > 0} { incr nopen }
# planted parasitic: a copy of the extraction whose store has 2 fF more from the write enable
# (gate) to the stored node, the kind of coupling a route can add; the droop row (injection
# pedestal) must fail on it. Proves the benches simulate the files under build/pex.
set pex [file join $root build pex]
set fdir [file join $root build pexsim fault_we_vs]
file delete -force $fdir; file mkdir $fdir
foreach f [glob -nocomplain -directory $pex *.pex.spice] { file copy $f $fdir }
set sf [file join $fdir store.pex.spice]
if {[file exists $sf]} {
    set ch [open $sf]; set t [read $ch]; close $ch
    regsub -line {^\.ends store$} $t "Cfault_we_vs vs we 2f\n.ends store" t
    set ch [open $sf w]; puts -nonewline $ch $t; close $ch
}
set ::env(KENMATCH_PEXDIR) $fdir
set tt [lindex $corners 0]
lassign [step "store_droop extracted, planted 2 fF we-vs" [list tclsh $root/scripts/run_bench.tcl -bench store_droop -netlist extracted \
    -corners $tt -results [file join $o(-results) fault] -work [file join $root build pexsim fault] {*}$jobs]] rc
unset ::env(KENMATCH_PEXDIR)
lassign [step "spec check, planted fault (must fail droop)" [list tclsh $root/scripts/spec_check.tcl -spec $root/spec/spec.tcl \
    -results [file join $o(-results) fault] -netlist extracted -corners $tt -rows droop -open none]] rc2 out
if {$rc == 0 && $rc2 == 1 && [caught $out droop_mV]} {
    puts "fault we_vs_2f: caught by droop"; incr pass
} else { puts "fault we_vs_2f: NOT caught by droop"; incr fail }
puts "pex_sim: $pass passed, $fail failed, $nopen open"
exit [expr {$fail > 0}]

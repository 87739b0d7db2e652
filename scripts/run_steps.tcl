# Runs make steps in order, streams their output, and sums their
# "NAME: N passed, M failed[, K open]" lines; a step without such a line
# counts as one check by its exit code. Every figure judged in the run is
# appended to a ledger (KENMATCH_LEDGER, build/ledger.txt, emptied first) that
# the coverage step reads. Ends with the open list (spec/open.tcl) and
# "test: N passed, M failed".
set root [file normalize [file join [file dirname [info script]] ..]]
set ::env(KENMATCH_LEDGER) [file join $root build ledger.txt]
file mkdir [file dirname $::env(KENMATCH_LEDGER)]
close [open $::env(KENMATCH_LEDGER) w]
set pass 0; set fail 0; set nopen 0
foreach step $argv {
    puts "== make $step"; flush stdout
    set t0 [clock seconds]
    set ch [open "|make --no-print-directory $step 2>@1" r]
    set counted 0
    while {[gets $ch line] >= 0} {
        puts $line; flush stdout
        if {[regexp {^[a-z_]+: (\d+) passed, (\d+) failed(?:, (\d+) open)?$} $line -> p f o]} {
            incr pass $p; incr fail $f; set counted 1
            if {$o ne ""} { incr nopen $o }
        }
    }
    set ok [expr {![catch {close $ch}]}]
    if {!$counted} { if {$ok} {incr pass} else {incr fail} } elseif {!$ok} {
        # a step that failed without reporting a failure still fails
        incr fail
    }
    puts "== make $step: [expr {$ok ? "ok" : "FAILED"}] ([expr {[clock seconds]-$t0}] s)"
}
# the open list, whole, as the last block before the total
if {[catch {exec tclsh [file join $root scripts open_list.tcl] print} out]} { puts $out; incr fail } else { puts $out }
puts "test: $pass passed, $fail failed ($nopen judged OPEN: listed in spec/open.tcl)"
exit [expr {$fail > 0}]

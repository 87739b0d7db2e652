# Run every tests/unit/*.test in its own tclsh and total the results.
# A separate process per file keeps files independent; the totals come from
# each file's tcltest summary line, and a file that dies without one counts
# as a failure so a crash can never read as success.
# Usage: tclsh tests/unit/all.tcl ?tcltest options, e.g. -verbose bpe?
set dir [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach f [lsort [glob -nocomplain -directory $dir *.test]] {
    catch {exec [info nameofexecutable] $f {*}$argv 2>@1} out
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr passed $p
        incr failed $fl
    } else {
        puts "[file tail $f]: no tcltest summary (crashed?), counted as 1 failure"
        incr failed
    }
}
puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0}]

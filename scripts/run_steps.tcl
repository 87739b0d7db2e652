# Runs make steps in order, streams their output, and sums their
# "NAME: N passed, M failed" lines; a step without such a line counts as
# one check by its exit code. Ends with "test: N passed, M failed".
set pass 0; set fail 0
foreach step $argv {
    puts "== make $step"; flush stdout
    set t0 [clock seconds]
    set ch [open "|make --no-print-directory $step 2>@1" r]
    set counted 0
    while {[gets $ch line] >= 0} {
        puts $line; flush stdout
        if {[regexp {^[a-z_]+: (\d+) passed, (\d+) failed$} $line -> p f]} {
            incr pass $p; incr fail $f; set counted 1
        }
    }
    set ok [expr {![catch {close $ch}]}]
    if {!$counted} { if {$ok} {incr pass} else {incr fail} } elseif {!$ok} {
        # a step that failed without reporting a failure still fails
        incr fail
    }
    puts "== make $step: [expr {$ok ? "ok" : "FAILED"}] ([expr {[clock seconds]-$t0}] s)"
}
puts "test: $pass passed, $fail failed"
exit [expr {$fail > 0}]

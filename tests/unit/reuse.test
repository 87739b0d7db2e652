# Reuse by content, never by age: bench::run marks a deck it ran to its end with the deck's
# md5 (<deck>.done); bench::ran accepts results only for the same deck text.
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts bench_lib.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reuse_test.[pid]]
set deck "* reuse test\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\nop\nquit\n.endc\n.end"
test reuse-same {a deck run to its end is reusable for the same text} -body {
    bench::run $tmp [dict create d $deck]
    bench::ran $tmp d $deck
} -result 1
test reuse-changed {another text (one value changed) is not} -body {
    bench::ran $tmp d [string map {1k 2k} $deck]
} -result 0
test reuse-touched {a newer file time does not make a changed deck reusable} -body {
    file mtime [file join $tmp d.done] [expr {[clock seconds] + 3600}]
    bench::ran $tmp d [string map {1k 2k} $deck]
} -result 0
test reuse-relaunch {a relaunched deck loses its mark until it has run} -body {
    set h [open [file join $tmp d.done] w]; puts $h junk; close $h
    bench::ran $tmp d $deck
} -result 0
file delete -force $tmp
cleanupTests

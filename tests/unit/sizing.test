# Hand analysis and drift check must fail on planted faults.
package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sizing_test_[pid]]
file mkdir $tmp
# copy devdata with one key's value scaled
proc plant {key factor out} {
    set in [open $::root/sizing/devdata.tcl]; set o [open $out w]
    while {[gets $in line] >= 0} {
        if {[string first "set dev($key) " $line] == 0} {
            regexp {^set dev\(\S+\) (\S+)(.*)$} $line -> v rest
            set line "set dev($key) [expr {$v*$factor}]$rest"
        }
        puts $o $line
    }
    close $in; close $o
}
proc hand {dev} {
    set rc [catch {exec tclsh $::root/sizing/hand.tcl -dev $dev -sizes $::tmp/s.tcl -doc $::tmp/s.md -quiet} out]
    list $rc $out
}
test hand-clean {measured data: every requirement met} -body {
    lindex [hand $::root/sizing/devdata.tcl] 0
} -result 0
test hand-avt {pmos A_VT doubled breaks the asymmetry budget} -body {
    plant avt_p 2.0 $tmp/d1.tcl
    lassign [hand $tmp/d1.tcl] rc out
    list $rc [regexp {sizing: \d+ passed, [1-9]\d* failed} $out]
} -result {1 1}
test hand-leak {cmim perimeter zero still sizes (sanity): clean} -body {
    plant cmim_perim(typ) 0.5 $tmp/d2.tcl
    lindex [hand $tmp/d2.tcl] 0
} -result 0
test hand-vth {ss Vth 0.5 V higher breaks the OTA tail headroom} -body {
    plant vthn_vsb(ss,-40,0.5) 1.7 $tmp/d3.tcl
    lassign [hand $tmp/d3.tcl] rc out
    set rc
} -result 1
proc area_of {md} {
    set f [open $md]; set t [read $f]; close $f
    regexp {array area estimate \(mm2\) \| (\S+) \|} $t -> a
    return $a
}
test hand-area {area estimate follows the measured device outlines; a miss is OPEN only while spec/open.tcl lists it} -body {
    hand $::root/sizing/devdata.tcl
    set a0 [area_of $::tmp/s.md]
    plant fp_n_hy 5.0 $tmp/d5.tcl
    lassign [hand $tmp/d5.tcl] rc out
    set a1 [area_of $::tmp/s.md]
    set md [read [set f [open $::tmp/s.md]]][close $f]
    list [expr {$a1 > 1.1*$a0}] $rc [regexp {array area estimate \(mm2\) \| \S+ \| <= \S+ \| \S+ \| OPEN \|} $md] [regexp {AT RISK} $md]
} -result {1 0 1 0}
test hand-unlisted {the same miss with no open list fails the sizing (no "at risk")} -body {
    file mkdir $tmp/bare
    file copy -force $root/spec/spec.tcl $tmp/bare/spec.tcl
    set rc [catch {exec tclsh $::root/sizing/hand.tcl -dev $::root/sizing/devdata.tcl -spec $tmp/bare/spec.tcl -sizes $::tmp/s.tcl -doc $::tmp/s.md -quiet} out]
    list $rc [regexp {sizing: \d+ passed, [1-9]\d* failed, 0 open} $out]
} -result {1 1}
proc hand2 {args} {
    set rc [catch {exec tclsh $::root/sizing/hand.tcl -dev $::root/sizing/devdata.tcl -sizes $::tmp/s2.tcl -doc $::tmp/s2.md {*}$args -quiet} out]
    list $rc $out
}
proc v2line {md what} {
    set f [open $md]; set t [read $f]; close $f
    regexp "\\| $what \\| (\\S+) \\|\[^\n\]*\\| (\\S+) \\| \[^|\]*\\|\n" $t -> v verdict
    list $v $verdict
}
test hand-v2-clean {element v2: every budget check passes or is OPEN (listed), the rated lengths hold} -body {
    lassign [hand2] rc out
    list $rc [lindex [v2line $::tmp/s2.md {v2 devices with a 0..3.3 V gate below the rated L}] 1]
} -result {0 yes}
test hand-v2-rating {element v2: the storage switch at L 0.55 (just below the rated 0.6) fails the sizing: the switch and its dummy} -body {
    lassign [hand2 -v2set {sw_l_um 0.55}] rc out
    list $rc [v2line $::tmp/s2.md {v2 devices with a 0..3.3 V gate below the rated L}]
} -result {1 {2 NO}}
test hand-v2-rating-pmos {element v2: bottom pmos at L 0.45 (just below 0.5) fails too} -body {
    lassign [hand2 -v2set {bot_l_um 0.45}] rc out
    list $rc [lindex [v2line $::tmp/s2.md {v2 devices with a 0..3.3 V gate below the rated L}] 0]
} -result {1 8}
test hand-v2-unlisted {element v2's area miss fails the sizing when spec/open.tcl does not list it} -body {
    set f [open $::tmp/open_v2.tcl w]; puts $f "# empty"; close $f
    lassign [hand2 -open $::tmp/open_v2.tcl] rc out
    list $rc [lindex [v2line $::tmp/s2.md {v2 element area, calibrated floor plan \(um2\)}] 1]
} -result {1 NO}
test hand-v2-estimates {element v2's estimates are written beside sizes.tcl: gain within 10 % of 1} -body {
    hand2
    namespace eval ::e2 [list source $::tmp/v2_estimates.tcl]
    expr {abs($::e2::est(gain) - 1.0) < 0.1}
} -result 1
test cmp-same {drift check passes on identical data} -body {
    catch {exec tclsh $root/scripts/cmp_tcldata.tcl $root/sizing/devdata.tcl $root/sizing/devdata.tcl 0.02}
} -result 0
test cmp-drift {drift check fails when a committed value is off by 5 %} -body {
    plant vthn(tt,27) 1.05 $tmp/d4.tcl
    catch {exec tclsh $root/scripts/cmp_tcldata.tcl $root/sizing/devdata.tcl $tmp/d4.tcl 0.02} out
    list [catch {exec tclsh $root/scripts/cmp_tcldata.tcl $root/sizing/devdata.tcl $tmp/d4.tcl 0.02}] [string match "*vthn(tt,27) differs*" $out]
} -result {1 1}
test sizes-limits {hand analysis reads limits from the spec table} -body {
    # a spec table with the droop limit at 0.1 mV (below the minimum switch's pedestal) must fail the droop check
    file mkdir $tmp/spec
    set s [read [set f [open $root/spec/spec.tcl]]]; close $f
    set s [string map {"{droop_mV <= 5.0}" "{droop_mV <= 0.1}"} $s]
    set f [open $tmp/spec.tcl w]; puts $f $s; close $f
    lassign [hand_spec $tmp/spec.tcl] rc out
    list $rc [string match "*droop*| NO |*" $out]
} -setup {
    proc hand_spec {spec} {
        set rc [catch {exec tclsh $::root/sizing/hand.tcl -dev $::root/sizing/devdata.tcl -spec $spec -sizes $::tmp/s.tcl -doc $::tmp/s.md} out]
        list $rc $out
    }
} -result {1 1}
file delete -force $tmp
cleanupTests

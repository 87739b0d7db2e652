# Shared by the CI scripts (ci_sim, ci_array, pex_sim): run one sub-step,
# print its output indented (its own "N passed, M failed" lines are not the
# caller's total) and a "-- what: ok|exit N (s)" line; returns {rc output}.
proc step {what cmd} {
    set t0 [clock seconds]
    set rc [catch {exec -ignorestderr {*}$cmd 2>@1} out]
    puts [regsub -all -line {^} $out "    "]
    puts "-- $what: [expr {$rc ? "exit [lindex $::errorCode 2]" : "ok"}] ([expr {[clock seconds]-$t0}] s)"
    return [list $rc $out]
}
# a planted fault is caught when the spec check failed the figure itself on a measured
# value (not a "missing" or "not run" line of some other figure)
proc caught {out fig} {
    foreach l [split $out \n] {
        set p [split $l |]
        if {[llength $p] < 7} continue
        set f [string trim [lindex $p 1]]; set v [string trim [lindex $p end-1]]; set verdict [string trim [lindex $p end]]
        if {$f eq $fig && [string is double -strict $v] && $verdict eq "FAIL"} { return 1 }
    }
    return 0
}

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

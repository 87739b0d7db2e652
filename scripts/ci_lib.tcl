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
# several sub-steps at once (each its own process, e.g. one array corner per core); prints
# each one's output and "-- what" line as step does; returns {rc output} per step, in order
proc steps {args} {
    set t0 [clock seconds]; set chans {}
    foreach {what cmd} $args { lappend chans $what [open "|$cmd 2>@1" r] }
    set res {}
    foreach {what ch} $chans {
        set out [read $ch]
        set rc [catch {close $ch}]
        set rc [expr {$rc ? [lindex $::errorCode 2] : 0}]
        puts [regsub -all -line {^} [string trimright $out] "    "]
        puts "-- $what: [expr {$rc ? "exit $rc" : "ok"}] ([expr {[clock seconds]-$t0}] s)"
        lappend res [list $rc $out]
    }
    return $res
}
# an independent check of a current: figure fa of results file ra (the array bench) against
# fw of rw (the word bench); 1 when both exist and differ by at most tol (relative)
proc indep {what ra fa rw fw tol} {
    if {[file exists $ra] && [file exists $rw] && ![catch {
            set ia [dict get [results::read $ra] $fa]; set iw [dict get [results::read $rw] $fw] }]} {
        set ok [expr {abs($iw - $ia)/$ia <= $tol}]
        puts [format "%s: array bench %.2f uA per word, word bench %.2f uA, difference %.1f %% (limit %.0f %%): %s" \
            $what $ia $iw [expr {100*abs($iw - $ia)/$ia}] [expr {100*$tol}] [expr {$ok ? "PASS" : "FAIL"}]]
        return $ok
    }
    puts "$what: FAIL (no figures in $ra, $rw)"
    return 0
}

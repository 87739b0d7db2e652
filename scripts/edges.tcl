# Every figure gate tried at its edge: each check of spec/spec.tcl (row, figure, operator,
# scope) at the limit and one unit of the figure's resolution (spec conditions) inside (must
# pass) and one unit past (must fail), at each place its scope judges and passing where its
# scope does not look; the Monte Carlo yield (94.9 % fails); physically impossible figures
# (negative droop, NL, current, time) rejected as malformed with file and line; the open list
# (a listed figure that passes fails); the cross-view criteria (L1 tolerance, winner, address,
# valid, WTA crossing); the independent-check tolerance. The layout gates' edge cases (DRC
# MIM.b, guard ring, LVS property, LEF pin) run in the layout-faults, guardring and lef steps.
#   tclsh scripts/edges.tcl ?-spec spec/spec.tcl?
# One line per case, "ok|FAIL edge NAME: ...", then "edges: N passed, M failed" (exit 1).
set here [file dirname [file normalize [info script]]]
source [file join $here spec_check.tcl]
source [file join $here views_lib.tcl]
source [file join $here ci_lib.tcl]
array set o [list -spec [file join [file dirname $here] spec spec.tcl]]
foreach {k v} $argv { if {![info exists o($k)]} { puts stderr "edges: unknown option $k"; exit 2 }; set o($k) $v }
set ::env(KENMATCH_LEDGER) ""
set C [spec_check::conditions $o(-spec)]
set ROWS [spec_check::load_spec $o(-spec)]
set CI [dict get $C ci_corners]
set MC mc[dict get $C mc_samples].[dict get $C mc_corner]
set RES [dict get $C resolution]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kenmatch_edges.[pid]]
set npass 0; set nfail 0
proc case {name ok msg} {
    if {$ok} { incr ::npass; puts "  ok   edge $name: $msg" } else { incr ::nfail; puts "  FAIL edge $name: $msg" }
}
# a results file of bench at corner holding figs
proc put {dir bench corner figs} {
    results::write [results::path $dir $bench schematic $corner] $bench schematic $corner $figs
}
# the spec check on one figure with every corner and the MC run given; -> {failed passed}
proc judge {dir id fig} {
    set r [spec_check::run [list -spec $::o(-spec) -results $dir -netlist schematic -corners $::CI -mc [list $::MC] \
        -rows $id -figures $fig -open none]]
    list [dict get $r failed] [dict get $r passed] [dict get $r errors]
}
# ---- every check of the spec at its edge ----------------------------------------------------
foreach row $ROWS {
    set id [dict get $row id]; set bench [dict get $row bench]
    foreach ch [dict get $row checks] {
        lassign $ch fig op lim scope
        set tag "$id/$fig $op $lim ($scope)"
        if {![dict exists $RES $fig]} { case "$tag resolution" 0 "no resolution for $fig in the spec's conditions"; continue }
        set r [dict get $RES $fig]
        # inside: one unit on the good side; past: one unit on the bad side
        set sgn [expr {$op eq "<=" ? 1 : -1}]
        set past [expr {$lim + $sgn*$r}]
        set inside [expr {$lim - $sgn*$r}]
        set judged [switch $scope { corner {list {*}$CI} nominal {list [lindex $CI 0]} mc {list $MC} all {list {*}$CI $MC} }]
        set places [list {*}$CI $MC]
        foreach {what val} [list "at the limit" $lim "one unit inside" $inside] {
            set d [file join $tmp [incr ::k]]
            foreach p $places { put $d $bench $p [list $fig $val] }
            lassign [judge $d $id $fig] f p e
            case "$tag $what ($val)" [expr {$f == 0 && $p == [llength $judged] && ![llength $e]}] "$p passed, $f failed: must pass"
        }
        # one unit past at each place: fails where the scope judges, passes where it does not
        foreach at $places {
            set d [file join $tmp [incr ::k]]
            foreach p $places { put $d $bench $p [list $fig [expr {$p eq $at ? $past : $inside}]] }
            lassign [judge $d $id $fig] f p e
            set must [expr {$at in $judged}]
            case "$tag one unit past ($past) at $at" [expr {$must ? $f == 1 : $f == 0}] \
                "$f failed: must [expr {$must ? "fail" : "pass (scope $scope does not judge $at)"}]"
        }
    }
}
# ---- the Monte Carlo yield: 94.9 % fails, 95.0 passes (named for the log) -------------------
foreach row $ROWS {
    foreach ch [dict get $row checks] {
        lassign $ch fig op lim scope
        if {$fig ne "wta_yield_pct"} continue
        foreach y [list [expr {$lim - 0.1}] $lim] {
            set d [file join $tmp [incr ::k]]
            foreach p [list {*}$CI $MC] { put $d [dict get $row bench] $p [list $fig $y] }
            lassign [judge $d [dict get $row id] $fig] f
            set must [expr {$y < $lim}]
            case "MC yield $y % (limit $op $lim)" [expr {$must ? $f == 1 : $f == 0}] "must [expr {$must ? "fail" : "pass"}]"
        }
    }
}
# ---- physically impossible figures: malformed, naming file and line ----------------------
foreach {bench fig} {store_droop droop_mV absdiff_transfer nl_pct word_current i_word_uA word_current i_idle_uA search_timing t_decision_ns} {
    set d [file join $tmp [incr ::k]]; file mkdir $d
    set f [results::path $d $bench schematic [lindex $CI 0]]
    set h [open $f w]; puts $h "bench $bench\nnetlist schematic\ncorner [lindex $CI 0]\nfigure $fig -7"; close $h
    set bad [catch {results::read $f} m]
    case "negative $fig rejected" [expr {$bad && [string match "$f:4:*negative*" $m]}] "[expr {$bad ? $m : "accepted"}]"
    set h [open $f w]; puts $h "bench $bench\nnetlist schematic\ncorner [lindex $CI 0]\nfigure $fig 0"; close $h
    case "zero $fig accepted" [expr {![catch {results::read $f}]}] "a zero figure is a figure"
}
# ---- the open list: listed and passing fails; listed and missing is OPEN; unlisted missing fails
set ol [list [dict create row droop figure droop_mV view schematic corners [list [lindex $CI 0]] runs test measured x limit y closes z]]
foreach {ok listed_corner want} [list 1 [lindex $CI 0] FAIL 0 [lindex $CI 0] OPEN 0 [lindex $CI 1] FAIL 1 [lindex $CI 1] PASS] {
    set v [openlist::judge $ol droop droop_mV schematic $listed_corner test $ok 1]
    case "open list: figure [expr {$ok ? "passes" : "misses"}] at $listed_corner ([expr {$listed_corner eq [lindex $CI 0] ? "listed" : "not listed"}])" \
        [string match $want* $v] "$v (must be $want)"
}
# ---- the cross-view criteria ---------------------------------------------------------------------
set tol [dict get $C xview_l1_tol_mV]
set wtol [dict get $C xview_wta_tol_mV]
set l1 {100.0 220.0 340.0 460.0 580.0 700.0 820.0 940.0}
set cs [dict create p [dict create l1_mV {100 220 340 460 580 700 820 940}]]
set x [dict create hi 0 adr 0 valid 1 l1 $l1]
foreach {what dl must} [list "L1 difference at the tolerance ($tol mV)" $tol 1 "L1 difference one unit past (+0.01 mV)" [expr {$tol + 0.01}] 0] {
    set b [dict replace $x l1 [lreplace $l1 3 3 [expr {[lindex $l1 3] + $dl}]]]
    lassign [views::compare p [dict create p $x] [dict create p $b] $cs 1200] nw mx at miss
    lassign [views::verdict $nw $mx $miss $tol] wok lok
    case "cross-view $what" [expr {$wok && $lok == $must}] [format "max |dL1| %.3f mV: must %s" $mx [expr {$must ? "pass" : "fail"}]]
}
foreach {what key val} {"winner differs" hi 3 "address differs" adr 1 "valid differs" valid 0 "two winners" hi {0 3}} {
    set b [dict replace $x $key $val]
    lassign [views::compare p [dict create p $x] [dict create p $b] $cs 1200] nw mx at miss
    lassign [views::verdict $nw $mx $miss $tol] wok lok
    case "cross-view $what" [expr {!$wok && $lok}] "winner criterion must fail"
}
lassign [views::compare p [dict create p $x] [dict create p ""] $cs 1200] nw mx at miss
case "cross-view a view without a row" [expr {[views::verdict $nw $mx $miss $tol] eq {0 0}}] "both criteria must fail"
case "WTA crossing at the tolerance ($wtol mV)" [views::wta_ok $wtol 0 $wtol] "must pass"
case "WTA crossing one unit past (+0.001 mV)" [expr {![views::wta_ok [expr {$wtol + 0.001}] 0 $wtol]}] "must fail"
case "WTA case without a crossing" [expr {![views::wta_ok 0 1 $wtol]}] "must fail"
# ---- the independent check's tolerance -------------------------------------------------------------
set itol [dict get $C indep_tol]
# (relative to the reference, the array bench's figure, 100 uA here)
foreach {what iw must} [list "above, inside" [expr {100*(1+$itol) - 0.01}] 1 "above, one unit past" [expr {100*(1+$itol) + 0.01}] 0 \
        "below, inside" [expr {100*(1-$itol) + 0.01}] 1 "below, one unit past" [expr {100*(1-$itol) - 0.01}] 0] {
    set d [file join $tmp [incr ::k]]
    put $d a [lindex $CI 0] [list i_x_uA 100]; put $d w [lindex $CI 0] [list i_y_uA $iw]
    set got [indep t [results::path $d a schematic [lindex $CI 0]] i_x_uA [results::path $d w schematic [lindex $CI 0]] i_y_uA $itol]
    case "independent check $what (100 vs [format %.2f $iw], tolerance $itol)" [expr {$got == $must}] "must [expr {$must ? "pass" : "fail"}]"
}
file delete -force $tmp
puts "edges: $npass passed, $nfail failed"
exit [expr {$nfail > 0}]

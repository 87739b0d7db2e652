# Cross-view check of the 8x4 array (issue 6): the same stored and search vectors
# (tests/cases) through the behavioural view (va/array_va.spice: km_store, km_word, km_wta8,
# km_dec, parameters va/params.inc from `make fit`) and the transistor view of array8x4,
# with the SAME bench deck (tb::arr_deck of xschem/tb/array.tcl, form preset: the stored
# values as the storage nodes' initial condition, then one search, bench search_timing).
#
# Transistor view: the SCHEMATIC netlist (scripts/cells_db.tcl). The extracted array does not
# exist yet (only store, ota, c12 and slice are laid out), so this is not yet the
# post-layout comparison the issue asks for; -netlist extracted is refused until it exists.
#
# Per pattern: both winners (one-hot win lines, encoded address, valid), both L1 distances
# per word and their difference. L1 of a word, both views, input-referred in mV:
#   L1_w = (d1 - d0)/g_word,  d0 = word output 0.5 ns before rst falls, d1 = 0.3 ns before
#   the end of integration (the bench's own d0_w/d1_w measurements), g_word = km_wd_gain
#   (the fitted word gain of va/params.inc, one number for both views).
# Fails if any winner (word, address, valid) differs between the views or if any word's L1
# differs by more than -tol_mV (5 mV) (words inside the word's range, see compare below). Reports the wall-time ratio of the two views measured
# in this run (per pattern: transistor transient deck / behavioural deck, one ngspice
# process each; the transistor operating-point deck is listed separately).
# Planted model faults (-fault, a list; default word gain x 1.1 and WTA resolution x 2) must
# each make the check fail: the array comparison or the WTA resolution comparison below.
#
#   tclsh scripts/compare_views.tcl ?-points all|"case ..."? ?-corner mos_tt.cap_typ.27?
#       ?-params va/params.inc? ?-jobs 2? ?-tol_mV 5? ?-fault {{km_wd_gain 1.1} {km_wta_res 2}}|{}?
#       ?-reuse "build/sim ..."? ?-run 1? ?-work build/views? ?-report FILE?
# -points all: every case of tests/cases; or case names (CI: the Makefile's ARRAY_CI_CASES,
#   the patterns the array-test step simulates).
# -reuse DIR: transistor results of bench search_timing already in DIR/search_timing/schematic
#   (the array-test step's work dir) are used instead of re-simulating a pattern only when
#   that directory's DUT netlist equals the schematic netlist written now, its operating-point
#   deck and the pattern's deck equal the decks this script would write (same text, same
#   netlist, same nodeset file) and its run finished (<deck>.done holds the deck's md5): reuse by content,
#   never by age (several directories: the first that passes, per pattern). Their wall
#   times are the same decks' run times in that step (deck written -> log written, see
#   bench::run). Anything else runs here, under -work (-run 0: an error instead).
# Ends with "views: N passed, M failed, K open" (exit 1 on any failure; K: misses listed in spec/open.tcl).
package require math::statistics
source [file join [file dirname [info script]] bench_lib.tcl]
source [file join $::root scripts va_lib.tcl]
source [file join $::root scripts views_lib.tcl]
namespace eval tb {}
source [file join $::root xschem tb array.tcl]
source [file join $::root xschem tb word.tcl]
source [file join $::root xschem tb wta.tcl]

array set o [list -points all -corner [dict get [spec_check::conditions $::root/spec/spec.tcl] typical] -params "" -jobs 2 -tol_mV [dict get [spec_check::conditions $::root/spec/spec.tcl] xview_l1_tol_mV] \
    -fault {{km_wd_gain 1.1} {km_wta_res 2}} -reuse build/sim -work build/views -report "" -netlist schematic -run 1 -wta_tol_mV [dict get [spec_check::conditions $::root/spec/spec.tcl] xview_wta_tol_mV]]
foreach {k v} $argv { if {![info exists o($k)]} { puts stderr "compare_views: unknown option $k"; exit 2 }; set o($k) $v }
if {$o(-netlist) ne "schematic"} {
    puts stderr "compare_views: only the schematic transistor view exists (no extracted array8x4 yet)"; exit 2
}
if {$o(-params) eq ""} {
    set o(-params) [file join $::root va [expr {$o(-corner) eq "mos_tt.cap_typ.27" ? "params.inc" : "params_[va::base $o(-corner)].inc"}]]
}
if {![file exists $o(-params)]} { puts stderr "compare_views: no $o(-params) (make fit)"; exit 2 }
set bench::jobs $o(-jobs)
array set S [bench::sizes]
set Sl [array get S]
set V $S(vdd_V)
set c [bench::corner $o(-corner)]
set P [va::params $o(-params)]
foreach k {km_wd_gain km_wta_res} { if {![dict exists $P $k]} { puts stderr "compare_views: $o(-params) has no $k (make fit)"; exit 2 } }
set gw [dict get $P km_wd_gain]
set work [file normalize $o(-work)]
file mkdir $work
set pass 0; set fail 0
proc check {name ok msg} {
    if {$ok} { incr ::pass; puts "  ok   $name: $msg" } else { incr ::fail; puts "  FAIL $name: $msg" }
}
# an acceptance criterion of the brief, judged through the open list (transistor view, corner, run)
source [file join $::root scripts open_list.tcl]
set OPEN [openlist::load]
set RUN [openlist::run]
set nopen 0
proc judged {id fig ok value msg} {
    set v [openlist::judge $::OPEN $id $fig $::o(-netlist) $::o(-corner) $::RUN $ok $value]
    switch -glob -- $v {
        PASS { incr ::pass; puts "  ok   $id: $msg" }
        OPEN { incr ::nopen; puts "  OPEN $id: $msg (listed in spec/open.tcl)" }
        default { incr ::fail; puts "  FAIL $id: $msg[expr {$ok ? " ($v)" : ""}]" }
    }
}
set REPORT {}
proc rep {l} { lappend ::REPORT $l; puts $l }

# ---- cases ------------------------------------------------------------------------
set dirc [file join $::root tests cases]
switch -- $o(-points) {
    all { set files [cases::list $dirc] }
    default { set files [lmap n $o(-points) { file join $dirc $n.case }] }
}
set CS [dict create]
foreach f $files { set cs [cases::read $f]; dict set CS [dict get $cs name] $cs }
set clab [va::base $o(-corner)]
lassign [tb::arr_times $Sl preset] - - T0 tend

# ---- a results row (tb::arr_rowlen numbers, tb::arr_deck) -> dict hi adr valid l1 (mV) tdec ------------
proc parse_row {r} {
    global V T0 gw
    if {[llength $r] != $tb::arr_rowlen} { return "" }
    foreach x $r { if {![string is double -strict $x]} { return "" } }
    set hi {}; set t 0
    for {set i 0} {$i < 12} {incr i} {
        lassign [lrange $r [expr {3*$i}] [expr {3*$i+2}]] e rr ff
        if {$i < 8 && $e > $V/2} { lappend hi $i }
        if {$i >= 8} { set bit($i) [expr {$e > $V/2}] }
        set t [expr {max($t, $rr, $ff)}]
    }
    set l1 {}; set out {}
    for {set w 0} {$w < 8} {incr w} {
        set d0 [lindex $r [expr {36+2*$w}]]; set d1 [lindex $r [expr {37+2*$w}]]
        lappend l1 [expr {($d1 - $d0)/$gw*1e3}]
        lappend out $d1
    }
    dict create hi $hi adr [expr {$bit(8) + 2*$bit(9) + 4*$bit(10)}] valid $bit(11) l1 $l1 out $out tdec [expr {$t*1e9 - $T0}]
}
proc bench::rows_or_empty {f} { expr {[file exists $f] ? [bench::rows $f] : {}} }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
# wall time of a deck run by bench::run: deck written at launch, log written at exit
proc deck_wall {dir n} {
    set cir [file join $dir $n.cir]; set log [file join $dir $n.log]
    if {![file exists $cir] || ![file exists $log]} { return "" }
    expr {[file mtime $log] - [file mtime $cir]}
}

# ---- transistor view --------------------------------------------------------------------
# reuse check (see the header)
proc reusable {rdir names} {
    global Sl c o CS clab
    if {![file isdirectory $rdir]} { return [list 0 "no $rdir"] }
    set dut [file join $rdir dut_schematic.spice]
    if {![file exists $dut]} { return [list 0 "no DUT netlist in $rdir"] }
    cells_db::load [file join $::root xschem cells.tcl] [file join $::root sizing sizes.tcl]
    if {[slurp $dut] ne "[cells_db::spice]\n"} { return [list 0 "$dut is not the schematic netlist of now"] }
    set opn arr_op_$clab
    set ns [file join $rdir $opn.inc]
    if {![file exists [file join $rdir $opn.cir]] || ![file exists $ns]} { return [list 0 "no operating point deck in $rdir"] }
    if {[slurp [file join $rdir $opn.cir]] ne "[tb::arr_deck $Sl $c [file normalize $dut] {} $opn.ns op]\n"} {
        return [list 0 "operating-point deck in $rdir differs from this script's"]
    }
    foreach n $names {
        set b arr_${clab}_$n
        # the bench's own retries (tb::arr_bench: <deck>_r1, _r2 at tighter options) count
        set ok 0; set why ""
        foreach lvl {0 1 2} {
            set bl [expr {$lvl ? "${b}_r$lvl" : $b}]
            set cir [file join $rdir $bl.cir]; set res [file join $rdir $bl.res]
            if {![file exists $cir] || ![file exists $res]} { set why "no $bl results in $rdir"; continue }
            set want [tb::arr_deck $Sl $c [file normalize $dut] [dict get $CS $n] $bl.res preset [file normalize $ns] $lvl]
            if {[slurp $cir] ne "$want\n"} { set why "deck $bl.cir in $rdir differs from this script's"; break }
            if {![bench::ran $rdir $bl $want]} {
                set why "$bl results in $rdir are not from a finished run of this deck"; break
            }
            if {[parse_row [lindex [bench::rows $res] 0]] ne ""} { set ok 1; break }
            set why "$bl in $rdir: no valid row"
        }
        if {!$ok} { return [list 0 $why] }
    }
    list 1 "same DUT netlist, same decks, results of their finished runs"
}
set names [dict keys $CS]
# per pattern: the first reuse directory that passes, else simulated here
set XDIR [dict create]; set whyl {}
foreach r $o(-reuse) {
    set rdir [file normalize [file join $r search_timing schematic]]
    foreach n $names {
        if {[dict exists $XDIR $n]} continue
        lassign [reusable $rdir [list $n]] ok why
        if {$ok} { dict set XDIR $n $rdir } else { lappend whyl "$n: $why" }
    }
}
set torun [lmap n $names { if {[dict exists $XDIR $n]} continue; set n }]
set nre [expr {[llength $names] - [llength $torun]}]
set reuse [expr {$nre > 0}]
if {$nre} {
    puts "compare_views: transistor results REUSED for $nre pattern(s) from [join [lsort -unique [dict values $XDIR]] {, }] (same DUT netlist, same decks, fresh results)"
}
if {[llength $torun] && !$o(-run)} {
    puts stderr "compare_views: -run 0 and no reusable transistor results for [join $torun {, }] ([lindex $whyl end])"; exit 2
}
if {[llength $torun]} {
    set xdir [file join $work xtor]
    puts "compare_views: transistor view simulated here under $xdir: [llength $torun] pattern(s), bench::jobs $o(-jobs)[expr {$o(-reuse) ne "" ? " (not reusable: [lindex $whyl end])" : ""}]"
    file mkdir $xdir
    set dut [bench::dut schematic "" $xdir]
    set ns [tb::arr_nodeset $Sl $o(-corner) $c $dut $xdir]
    set decks {}
    foreach n $torun {
        set b arr_${clab}_$n
        file delete [file join $xdir $b.res]
        dict set decks $b [tb::arr_deck $Sl $c $dut [dict get $CS $n] $b.res preset $ns]
        dict set XDIR $n $xdir
    }
    bench::run $xdir $decks
    # a stopped transient: the bench's retries (tighter reltol, then trap), as tb::arr_bench
    foreach lvl {1 2} {
        set decks {}
        foreach n $torun {
            set b arr_${clab}_$n
            if {[parse_row [lindex [bench::rows_or_empty [file join $xdir $b.res]] 0]] ne ""} continue
            set ok 0
            for {set l 1} {$l < $lvl} {incr l} { if {[parse_row [lindex [bench::rows_or_empty [file join $xdir ${b}_r$l.res]] 0]] ne ""} { set ok 1 } }
            if {$ok} continue
            file delete [file join $xdir ${b}_r$lvl.res]
            dict set decks ${b}_r$lvl [tb::arr_deck $Sl $c $dut [dict get $CS $n] ${b}_r$lvl.res preset $ns $lvl]
        }
        if {[dict size $decks]} { puts "compare_views: retry level $lvl: [join [dict keys $decks] {, }]"; bench::run $xdir $decks }
    }
}
set XT [dict create]; set TX [dict create]; set TOP [dict create]
foreach n $names {
    set xdir [dict get $XDIR $n]
    set b arr_${clab}_$n
    # first valid of the main deck and its retries; wall time = all attempts
    set row ""; set tw 0
    foreach bl [list $b ${b}_r1 ${b}_r2] {
        set t [deck_wall $xdir $bl]
        if {$t ne ""} { set tw [expr {$tw + $t}] }
        set row [parse_row [lindex [bench::rows_or_empty [file join $xdir $bl.res]] 0]]
        if {$row ne ""} break
    }
    dict set XT $n $row
    dict set TX $n [expr {$row eq "" ? "" : $tw}]
    dict set TOP $xdir [deck_wall $xdir arr_op_$clab]
}
set txop 0
dict for {d t} $TOP { if {$t ne ""} { set txop [expr {$txop + $t}] } }

# ---- behavioural view: one ngspice process per pattern, serial ---------------------------
proc run_beh {tag dut} {
    global names CS Sl c work clab
    set bdir [file join $work $tag]
    set out [dict create]; set tw [dict create]
    foreach n $names {
        set b arr_${clab}_$n
        file delete [file join $bdir $b.res]
        set d [tb::arr_deck $Sl $c $dut [dict get $CS $n] $b.res preset]
        dict set tw $n [va::exec_deck $bdir $b $d 1]
        set f [file join $bdir $b.res]
        dict set out $n [expr {[file exists $f] ? [parse_row [lindex [bench::rows $f] 0]] : ""}]
    }
    list $out $tw
}
set bad [concat [va::check_pins] [va::check_pins_array]]
check pins [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad "; "] : "behavioural array8x4, word_l1, dec3to8 have the xschem cells' pins"}]
set bdut [va::dut_array $work $o(-params)]
lassign [run_beh beh $bdut] BH TB

# ---- comparison --------------------------------------------------------------------------
# L1 is compared on the words inside the word's range: expected L1 <= tb::word_fit_max
# (xschem/tb/word.tcl, 1.2 V, the range over which the word_l1 bench fits its line; beyond
# it the transistor word's output bends over and is no L1 distance). Words beyond it are
# listed and their largest difference reported (not a criterion); the winner criterion
# covers every pattern.
# returns {nwinner_mismatch maxdiff_mV at nmissing lines maxdiff_beyond_mV nwords_in}
proc compare {BH} {
    global names XT CS
    views::compare $names $XT $BH $CS [expr {$tb::word_fit_max*1e3}]
}
lassign [compare $BH] nw mx at miss lines mxo nin
rep "compare_views: $o(-corner), [llength $names] patterns, transistor view = schematic netlist (no extracted array yet), params [file tail $o(-params)]"
rep "L1 per word: (out at end of integration - out before reset release) / g_word, g_word = km_wd_gain = [format %.5f $gw], mV input-referred"
foreach n $names {
    set x [dict get $XT $n]; set b [dict get $BH $n]; set cs [dict get $CS $n]
    rep "pattern $n (expected [join [dict get $cs accept] ,], exact L1 mV [join [lmap v [dict get $cs l1_mV] {format %d $v}] { }])"
    foreach v {xtor beh} d [list $x $b] {
        if {$d eq ""} { rep [format "  %-5s no result" $v]; continue }
        rep [format "  %-5s winner %-5s adr %d valid %d t_dec %6.1f ns  L1 %s" $v [join [dict get $d hi] ,] [dict get $d adr] [dict get $d valid] \
            [dict get $d tdec] [join [lmap v [dict get $d l1] {format %7.1f $v}] { }]]
    }
    foreach l $lines {
        if {[lindex $l 0] ne $n || [llength $l] < 4} continue
        rep [format "  diff  winner %-5s max |dL1| %6.2f mV   dL1 %s" [expr {[lindex $l 1] ? "same" : "DIFF"}] [lindex $l 2] \
            [join [lmap v [lindex $l 3] {expr {[string match (* $v] ? [format "(%.1f)" [string trim $v ()]] : [format %7.2f $v]}}] { }]]
    }
}
check results [expr {$miss == 0}] "both views produced every pattern's row ($miss missing)"
# the acceptance criteria through the open list (a listed miss is OPEN, see judged)
lassign [views::verdict $nw $mx $miss $o(-tol_mV)] win_ok l1_ok
judged views_winner mismatches $win_ok $nw "winner (one-hot win, address, valid) differs in $nw of [llength $names] patterns"
judged views_l1 max_dl1_mV $l1_ok [format %.2f $mx] [format "max |L1 beh - L1 xtor| = %.2f mV (pattern %s) over the %d words with expected L1 <= %g V, limit %g mV" $mx $at $nin $tb::word_fit_max $o(-tol_mV)]
rep [format "words beyond the word's range (expected L1 > %g V, in parentheses above): max |L1 beh - L1 xtor| = %.1f mV (reported, not a criterion)" $tb::word_fit_max $mxo]
rep [format "summary: %d patterns, winner mismatches %d, max |dL1| in range %.2f mV (limit %g), beyond range %.1f mV" [llength $names] $nw $mx $o(-tol_mV) $mxo]
# ---- speed ------------------------------------------------------------------------------
set sx 0; set sb 0; set ok 1
foreach n $names {
    set tx [dict get $TX $n]; set tb_ [dict get $TB $n]
    if {$tx eq ""} { set ok 0; continue }
    set sx [expr {$sx + $tx}]; set sb [expr {$sb + $tb_}]
    rep [format "  wall time %-14s transistor %6.0f s   behavioural %6.2f s   ratio %6.0fx" $n $tx $tb_ [expr {$tx/max($tb_,1e-3)}]]
}
if {$ok && $sb > 0} {
    rep [format "wall time, %d patterns: transistor %.0f s (+ %.0f s operating point), behavioural %.2f s: ratio %.0fx (%.0fx with the operating point)%s" \
        [llength $names] $sx $txop $sb [expr {$sx/$sb}] [expr {($sx + $txop)/$sb}] \
        [expr {$reuse ? "; transistor times of reused patterns: the same decks' run in the step that wrote them" : ""}]]
}
# ---- WTA resolution, both views ----------------------------------------------------------
# The patterns' margins (>= 20 mV) are far above the WTA's resolution (~0.3 mV), so the array
# comparison cannot see it. Same DC deck for both views (tb::wta_deck of the wta_resolution
# bench: seven losers at L1w + margin, margin swept from -1 to 2 mV in 0.125 mV steps, L1w
# 0, 0.6, 1.2 V, winner at positions 0 and 7), transistor wta8 cells vs km_wta8 (the deck's
# eight wta instances and tail replaced by one wta8 instance); per case the margin at which
# the winner's win crosses VDD/2; they must agree within -wta_tol_mV (one sweep step).
set wms {}; for {set m -1.0} {$m <= 2.0001} {set m [expr {$m + 0.125}]} { lappend wms $m }
proc wta_cross {file V} {
    # rows {p margin l1 win0..7} -> dict {p l1} -> crossing margin (mV) or ""
    set out [dict create]; set p 0
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set pts [dict create]
    foreach l $lines {
        if {[string match "#*" $l]} { set p [expr {int([lindex $l 2])}]; continue }
        if {[llength $l] != 10} continue
        dict lappend pts [list $p [format %.1f [lindex $l 1]]] [list [lindex $l 0] [lindex $l [expr {2+$p}]]]
    }
    dict for {k l} $pts {
        set mc ""
        set l [lsort -real -index 0 $l]
        foreach q0 [lrange $l 0 end-1] q1 [lrange $l 1 end] {
            lassign $q0 m0 w0; lassign $q1 m1 w1
            if {$w0 < $V/2 && $w1 >= $V/2} { set mc [expr {1e3*($m0 + ($V/2 - $w0)*($m1-$m0)/($w1-$w0))}]; break }
        }
        dict set out $k $mc
    }
    return $out
}
proc wta_views {params fault tag} {
    global Sl c work V wms
    set wdir [file join $work wta_$tag]
    file mkdir $wdir
    lassign [tb::wta_dut $::o(-corner) schematic "" $wdir] cc inc cell0
    set d [tb::wta_deck $Sl $cc $inc $cell0 [list {0 7} $wms {0 0.6 1.2}] dc 0 0 wx.res]
    set res {}
    foreach view {xtor beh} {
        set dd $d
        if {$view eq "beh"} {
            set n 0
            incr n [regsub -all {(?n)^xw[0-7] .*\n} $dd "" dd]
            incr n [regsub {(?n)^xtail .*$} $dd "xwta in0 in1 in2 in3 in4 in5 in6 in7 win0 win1 win2 win3 win4 win5 win6 win7 rst vbn vbp vdd 0 wta8" dd]
            set dd [string map [list ".include [file normalize [file join $wdir dut_schematic.spice]]" ".include [va::dut_array $wdir $params $fault]"] $dd]
            if {$n != 9 || [string first dut_va_array $dd] < 0} { error "WTA deck: the wta instances or the DUT include changed" }
            set dd [string map {wx.res wb.res} $dd]
        }
        set f [expr {$view eq "beh" ? "wb" : "wx"}]
        if {$view eq "xtor" && $tag ne "clean" && [file exists [file join $work wta_clean wx.res]]} {
            dict set res xtor [wta_cross [file join $work wta_clean wx.res] $V]; continue
        }
        file delete [file join $wdir $f.res]
        set t [va::exec_deck $wdir $f $dd [expr {$view eq "beh"}]]
        if {![file exists [file join $wdir $f.res]]} { error "WTA deck ($view) gave no rows (see [file join $wdir $f.log])" }
        dict set res $view [wta_cross [file join $wdir $f.res] $V]
        dict set res t_$view $t
    }
    set mx 0; set lines {}; set bad 0
    dict for {k mx_} [dict get $res xtor] {
        set mb [dict get $res beh $k]
        if {$mx_ eq "" || $mb eq ""} { incr bad; lappend lines "$k: xtor '$mx_' beh '$mb'"; continue }
        set mx [expr {max($mx, abs($mb - $mx_))}]
        lappend lines [format "winner %d L1w %s V: crossing xtor %.3f mV, beh %.3f mV" {*}$k $mx_ $mb]
    }
    list $mx $bad $lines $res
}
lassign [wta_views $o(-params) {} clean] wmx wbad wlines wres
foreach l $wlines { rep "  WTA $l" }
check wta_resolution [views::wta_ok $wmx $wbad $o(-wta_tol_mV)] [format "winner's crossing margin, behavioural vs transistor: max difference %.3f mV (%d cases without a crossing), limit %g mV (DC sweep, %.1f s / %.2f s)" \
    $wmx $wbad $o(-wta_tol_mV) [dict get $wres t_xtor] [dict get $wres t_beh]]

# ---- planted model fault -----------------------------------------------------------------
foreach fault $o(-fault) {
    set fdut [va::dut_array $work $o(-params) $fault]
    lassign [run_beh beh_fault $fdut] FB -
    lassign [compare $FB] fnw fmx fat fmiss
    # caught: the faulted model fails a criterion, and fails it by more than the clean model
    # does (more winner mismatches, or a largest in-range difference above the limit and
    # more than the limit above the clean model's)
    set caught [expr {$fmiss == $miss && ($fnw > $nw || ($fmx > $o(-tol_mV) && $fmx > $mx + $o(-tol_mV)))}]
    lassign [wta_views $o(-params) $fault fault] fwmx fwbad
    set wcaught [expr {![views::wta_ok $fwmx $fwbad $o(-wta_tol_mV)]}]
    check "planted_fault [join $fault { x }]" [expr {$caught || $wcaught}] [format "model with %s: array: %d winner mismatch(es) (clean %d), max in-range |dL1| %.2f mV (clean %.2f) at %s%s; WTA crossing max difference %.3f mV (clean %.3f, limit %g)%s: must fail the check" \
        $fault $fnw $nw $fmx $mx $fat [expr {$caught ? " (caught)" : ""}] $fwmx $wmx $o(-wta_tol_mV) [expr {$wcaught ? " (caught)" : ""}]]
}
if {$o(-report) ne ""} { set fh [open $o(-report) w]; puts $fh [join $REPORT \n]; close $fh }
puts "views: $pass passed, $fail failed, $nopen open"
exit [expr {$fail > 0}]

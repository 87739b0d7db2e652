# Candidate A (today's element and word: two matched weak-inversion PMOS followers per
# element, comparator-steered swap; cells slice/store/word_l1 of xschem/cells.tcl) measured
# with the project's existing benches through scripts/run_bench.tcl, then one summary file
# DIR/cand_A.tcl of lines `set fig(A,<figure>,<corner>) <value>`.
#   taskset -c 4,5,6 tclsh sizing/proto/cand_a.tcl ?-results results/protoA? ?-jobs 3?
#       ?-corners "mos_tt.cap_typ.27 mos_ss.cap_wcs.85 mos_ff.cap_bcs.-40"? ?-mc 40?
#       ?-work build/protoA? ?-run 1?
# -run 0: no simulation, only the summary from the results files present.
# Bench options are the Makefile's (sim, mc, array: defaults -grid 7 -points transfer;
# word_l1 has no Makefile target: its default, the CI pattern subset of tests/cases).
# Figures and where they come from (results files, scripts/results.tcl results::read):
#   nl_pct asym_mV      absdiff_transfer   (MC: asym_mV = worst sample; no nl_pct in MC)
#   resolved_mV         absdiff_resolution
#   step10_mV           NOT a results figure: derived here from the resolution bench's
#                       per-point rows in the work dir: the smallest output step (mV) for a
#                       10 mV input step over the bench's bases (and samples, MC)
#   l1_gain l1_err_mV   word_l1 (no Monte Carlo form: l1_sigma_mV is not measured)
#   i_word_uA i_idle_uA word_current (no Monte Carlo form)
#   t_search_ns         phase budget of sizing/sizes.tcl: t_sample_s + t_int_s + t_wta_s
# A figure that was not measured has no line in the summary (see the log).
set root [file normalize [file join [file dirname [info script]] .. ..]]
array set o {-results results/protoA -jobs 3 -corners {mos_tt.cap_typ.27 mos_ss.cap_wcs.85 mos_ff.cap_bcs.-40}
             -mc 40 -work build/protoA -run 1}
foreach {k v} $argv {
    if {![info exists o($k)]} { puts stderr "cand_a: unknown option $k"; exit 2 }
    set o($k) $v
}
cd $root
source [file join $root scripts results.tcl]
source [file join $root scripts kit.tcl]
kit::require cand_a
file mkdir $o(-results) $o(-work)
set log [file join $o(-work) cand_a.log]
set mclabel [expr {$o(-mc) > 0 ? "mc$o(-mc).mos_tt.cap_typ.27" : ""}]

proc say {msg} {
    global log
    set line "[clock format [clock seconds] -format %H:%M:%S] $msg"
    puts $line; flush stdout
    set f [open $log a]; puts $f $line; close $f
}
# one run_bench invocation, output echoed and logged; returns {rc seconds}. One at a time
# (the pipe is read to its end), so the shared -work has one user; bench::run gives its
# parallel decks their own folders
proc bench {name corners args} {
    global root o
    set cmd [list tclsh [file join $root scripts run_bench.tcl] -bench $name -corners $corners \
        -results $o(-results) -work $o(-work) -jobs $o(-jobs) {*}$args]
    say "start: $cmd"
    set t0 [clock milliseconds]
    set ch [open "|$cmd 2>@1" r]
    while {[gets $ch line] >= 0} { say "  $line" }
    set rc [expr {[catch {close $ch} err] ? 1 : 0}]
    set dt [expr {([clock milliseconds] - $t0)/1000.0}]
    say "end: $name [list $corners] rc=$rc wall=${dt} s"
    return [list $rc $dt]
}

if {$o(-run)} {
    say "cand_a: corners [list $o(-corners)] mc [list $mclabel] jobs $o(-jobs) results $o(-results) work $o(-work)"
    if {[llength $o(-corners)]} {
        foreach b {absdiff_transfer absdiff_resolution word_l1 word_current} { bench $b $o(-corners) }
    }
    if {$mclabel ne ""} {
        foreach b {absdiff_transfer absdiff_resolution} { bench $b $mclabel }
        # word_l1 has no Monte Carlo form (xschem/tb/word.tcl): tried as is, its refusal logged
        bench word_l1 $mclabel
    }
}

# ---- summary -----------------------------------------------------------------------------
# step10_mV from the resolution bench's per-point rows (sample k o0 o1 ia per line), split
# over decks exactly as tb::absdiff_run does (corners: round-robin over min(jobs, points);
# MC: every point in each of min(8, N) decks), retries by their file names
namespace eval tb {}
proc step10 {clabel} {
    global root o
    source [file join $root xschem tb absdiff.tcl]
    set dir [file join $o(-work) absdiff_resolution schematic]
    set base [string map {. _ - m} $clabel]
    set mc [expr {[regexp {^mc(\d+)\.} $clabel -> n] ? $n : 0}]
    set pts [tb::absdiff_points resolution 0]
    lassign [tb::resolution_plan resolution] bases steps
    set decks {}
    if {$mc > 0} {
        for {set i 0} {$i < min(8, $mc)} {incr i} { lappend decks $pts }
    } else {
        set chunks [expr {min($o(-jobs), [llength $pts])}]
        for {set i 0} {$i < $chunks} {incr i} {
            set sub {}
            for {set k $i} {$k < [llength $pts]} {incr k $chunks} { lappend sub [lindex $pts $k] }
            lappend decks $sub
        }
    }
    set val {}
    set i 0
    foreach sub $decks {
        set f [file join $dir ${base}_$i.res]
        if {![file exists $f]} { error "no rows $f" }
        set fh [open $f]; set lines [split [read $fh] \n]; close $fh
        foreach r $lines {
            if {[llength $r] != 5} continue
            lassign $r s k o0 o1
            if {![string is double -strict $o0] || ![string is double -strict $o1]} continue
            lassign [lindex $sub [expr {int($k)}]] a b
            dict set val $i,[expr {int($s)}],[format %.4f,%.4f $a $b] [expr {$o1 - $o0}]
        }
        # retried points: <deck>_retry_<s>_<k>_<a>_<b>.res, then its _trap form
        foreach g [glob -nocomplain [file join $dir ${base}_${i}_retry_*.res]] {
            if {![regexp {_retry_(\d+)_(\d+)_([0-9p]+)_([0-9p]+)(_trap)?\.res$} $g -> s k a b tr]} continue
            set fh [open $g]; set r [lindex [split [string trim [read $fh]] \n] 0]; close $fh
            if {[llength $r] != 5} continue
            lassign $r - - o0 o1
            if {![string is double -strict $o0] || ![string is double -strict $o1]} continue
            set a [string map {p .} $a]; set b [string map {p .} $b]
            dict set val $i,$s,[format %.4f,%.4f $a $b] [expr {$o1 - $o0}]
        }
        incr i
    }
    # per deck and sample: step = out(a, b +- 10 mV) - out(a, b), as the bench forms it
    set min ""
    set keys [lsort -unique [lmap k [dict keys $val] {join [lrange [split $k ,] 0 1] ,}]]
    foreach ds $keys {
        foreach base2 $bases {
            lassign $base2 a b
            set sg [expr {$b >= 1.5 - 1e-9 || $b < $a ? -1 : 1}]
            set k0 $ds,[format %.4f,%.4f $a $b]
            set k1 $ds,[format %.4f,%.4f $a [expr {$b + $sg*0.010}]]
            if {![dict exists $val $k0] || ![dict exists $val $k1]} continue
            set st [expr {([dict get $val $k1] - [dict get $val $k0])*1e3}]
            if {$min eq "" || $st < $min} { set min $st }
        }
    }
    if {$min eq ""} { error "no 10 mV step pairs in $dir for $clabel" }
    return $min
}

namespace eval sz [list source [file join $root sizing sizes.tcl]]
set tsearch [expr {($sz::size(t_sample_s) + $sz::size(t_int_s) + $sz::size(t_wta_s))*1e9}]
set out ""
set missing {}
foreach c [concat $o(-corners) [expr {$mclabel ne "" ? [list $mclabel] : {}}]] {
    foreach {b map} {
        absdiff_transfer   {nl_pct nl_pct asym_mV asym_mV}
        absdiff_resolution {resolved_mV resolved_mV}
        word_l1            {l1_gain l1_gain l1_err_mV l1_err_mV}
        word_current       {i_word_uA i_word_uA i_idle_uA i_idle_uA}
    } {
        set f [results::path $o(-results) $b schematic $c]
        if {[catch {results::read $f} figs]} {
            foreach {fig -} $map { lappend missing "$fig $c ($b: no results file)" }
            continue
        }
        foreach {fig src} $map {
            if {[dict exists $figs $src]} {
                append out "set fig(A,$fig,$c) [dict get $figs $src]\n"
            } else { lappend missing "$fig $c ($b has no figure $src)" }
        }
    }
    if {[catch {step10 $c} v]} { lappend missing "step10_mV $c ($v)" } else { append out "set fig(A,step10_mV,$c) [format %.3f $v]\n" }
    if {[string match mc* $c]} { lappend missing "l1_sigma_mV $c (word_l1 has no Monte Carlo form)" }
    append out "set fig(A,t_search_ns,$c) [format %.1f $tsearch]\n"
}
set sf [file join $o(-results) cand_A.tcl]
set fh [open $sf w]; puts -nonewline $fh $out; close $fh
say "summary: $sf"
foreach l [split [string trim $out] \n] { say "  $l" }
foreach m $missing { say "  not measured: $m" }

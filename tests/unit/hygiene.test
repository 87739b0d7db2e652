# Hygiene of the ngspice runs (issue hygiene). No simulator runs here.
#  - num_threads=1 in every control block. The decks are generated and read where a proc
#    writes them: every tb::*_deck of xschem/tb (all their forms), the element v2 prototype's
#    decks as sizing/proto/run.tcl builds them, devchar's decks as sizing/devchar.tcl builds
#    them (their procs and literal settings loaded into a child interpreter, nothing else of
#    the script runs). Every .control block in the tree's sources is read as well: the CACE
#    benches (xschem/tb/*.sch from scripts/gen_cace.tcl), the inline decks of scripts/fit.tcl
#    and scripts/va_smoke.tcl, and any generator added later.
#  - Every script that starts ngspice (ngspice -b) writes num_threads=1 into the .spiceinit
#    of its runs; bench::run and va::exec_deck are run with a test double of ngspice on PATH
#    (tests/fixtures/hygiene/bin/ngspice) that reports its folder and .spiceinit.
#  - One folder per worker: bench::run's decks running side by side each have their own;
#    gen_cace -corner keeps all of a quick run (spiceinit, xschem libraries) under -out.
package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
set fix [file join $root tests fixtures hygiene]
source $root/scripts/bench_lib.tcl
source $root/scripts/va_lib.tcl
source $root/sizing/proto/lib.tcl
namespace eval tb {}
foreach f [lsort [glob [file join $root xschem tb *.tcl]]] { source $f }
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hygiene_test_[pid]]
file delete -force $tmp; file mkdir $tmp
proc rd {f} { set h [open $f]; set t [read $h]; close $h; return $t }

namespace eval hyg {}
# control blocks of a text (a deck, or a generator's source): from each .control to the
# next .endc or .control
proc hyg::blocks {text} {
    set out {}; set i 0
    while {[set s [string first .control $text $i]] >= 0} {
        set e [string first .endc $text $s]
        if {$e < 0} { set e [string length $text] }
        set n [string first .control $text [expr {$s + 8}]]
        if {$n >= 0 && $n < $e} { set e $n }
        lappend out [string range $text $s [expr {$e - 1}]]
        set i [expr {$s + 8}]
    }
    return $out
}
# a block sets num_threads=1 on a line of its own (a newline, or \n inside a Tcl string)
proc hyg::sets_threads {block} {
    regexp {(?:\n|\\n)[ \t]*set num_threads=1[ \t]*(?:\n|\\n|$)} $block
}
# the blocks of a text that do not (their start, for the message)
proc hyg::lacking {text} {
    set bad {}
    foreach b [hyg::blocks $text] { if {![hyg::sets_threads $b]} { lappend bad [string range $b 0 50] } }
    return $bad
}
# a generated deck: at least one control block, and every one sets num_threads=1
proc hyg::deck_bad {text} {
    if {![llength [hyg::blocks $text]]} { return "no .control block" }
    hyg::lacking $text
}
# source files of a folder tree that may hold a deck generator or a control block
# (generated and private folders skipped)
proc hyg::sources {dir {skip {}}} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir * .*]] {
        set t [file tail $f]
        if {$t in {. .. .git .venv build results runs simulations __pycache__} || [file normalize $f] in $skip} continue
        if {[file isdirectory $f]} { lappend out {*}[hyg::sources $f $skip]; continue }
        if {[regexp {\.(tcl|test|sch|sym|yaml|yml|py|spice|cir|sp|inc|sh|mk)$} $t] || $t in {Makefile run}} { lappend out $f }
    }
    return $out
}
# every control block in those files that lacks the line: "file: block start"
proc hyg::scan {files} {
    set bad {}
    foreach f $files { foreach b [hyg::lacking [rd $f]] { lappend bad "[file tail $f]: $b" } }
    return $bad
}
set srcskip [list [file join $root tests fixtures] [file join $root tests unit hygiene.test]]
set sources [hyg::sources $root $srcskip]

# top-level commands of a script, in order
proc hyg::commands {file} {
    set cmds {}; set cur ""
    foreach l [split [rd $file] \n] {
        append cur $l \n
        if {[info complete $cur]} {
            if {[string trim $cur] ne "" && ![string match "#*" [string trimleft $cur]]} { lappend cmds [string trim $cur] }
            set cur ""
        }
    }
    return $cmds
}
# a child interpreter with `pre` evaluated, then a script's procs and literal settings
# (set NAME VALUE without substitution), then its commands that match `also`
proc hyg::script_interp {file pre {also ""}} {
    set i [interp create]
    $i eval [list set ::argv {}]
    $i eval $pre
    foreach c [hyg::commands $file] {
        if {[string match "proc *" $c] || ([string match "set *" $c] && ![regexp {[\[$]} $c])
            || ($also ne "" && [regexp $also $c])} { $i eval $c }
    }
    return $i
}

# every form of every tb deck generator: {proc label text}
proc hyg::tb_decks {} {
    set Sl [bench::sizes]
    set c [bench::corner mos_tt.cap_typ.27]; set cm [bench::corner mc4.mos_tt.cap_typ.27]
    set dut /nonexistent/dut.spice
    set out [list tb::store_deck store [tb::store_deck $Sl $c $dut s.res]]
    set pts {{0.3 1.5} {0.9 0.91}}
    foreach {lab a} [list nominal [list $c $dut $pts 0 0 a.res] retry1 [list $c $dut $pts 0 0 a.res 1] \
            retry2 [list $c $dut $pts 0 0 a.res 2] mc [list $cm $dut $pts 2 11 a.res 0 1]] {
        lappend out tb::absdiff_deck absdiff_$lab [tb::absdiff_deck $Sl {*}$a]
    }
    set inc ".include $dut\n"
    lappend out tb::wta_deck wta_dc [tb::wta_deck $Sl $c $inc wta {{0 7} {10 20} {0 0.6}} dc 0 0 w.res] \
        tb::wta_deck wta_dc_mc [tb::wta_deck $Sl $cm $inc wta {{0 7} {10 20} {0 0.6}} dc 2 11 w.res] \
        tb::wta_deck wta_tran [tb::wta_deck $Sl $c $inc wta {{0 0 0.02} {7 1.2 0.02}} tran 0 0 w.res]
    set cs [cases::read [file join $::root tests cases exact_01.case]]
    lappend out tb::arr_deck arr_op [tb::arr_deck $Sl $c $dut {} op.ns op]
    foreach form {preset write} {
        foreach r {0 1 2} { lappend out tb::arr_deck arr_${form}_$r [tb::arr_deck $Sl $c $dut $cs a.res $form /nonexistent/ns.inc $r] }
    }
    set wp {{{0.9 0.9 0.9 0.9} {1.05 0.75 1.05 0.75}}}
    foreach kind {l1 current idle} {
        foreach r {0 1 2} { lappend out tb::word_deck word_${kind}_$r [tb::word_deck $Sl $c $dut $wp $kind w.res $r] }
    }
    foreach kind {current idle} {
        lappend out tb::wta_share_deck share_$kind [tb::wta_share_deck $Sl $c $dut $tb::wta_share_cases $kind s.res]
    }
    return $out
}
# the element v2 prototype's decks, as sizing/proto/run.tcl builds them: {proc label text}
proc hyg::proto_decks {} {
    set r $::root
    set i [hyg::script_interp [file join $r sizing proto run.tcl] "
        source [list [file join $r scripts bench_lib.tcl]]
        source [list [file join $r sizing proto lib.tcl]]
        source [list [file join $r sizing proto figs.tcl]]
        array set ::o {-plan {}}"]
    set out {}
    foreach cand {B C C0} {
        set d [$i eval [list apply {{cand} {
            set Sl [bench::sizes]; set P [proto::params $cand $Sl]
            set c [bench::corner mos_tt.cap_typ.27]
            set d [dict merge [decks_transfer $P $c t] [decks_current $P $c t] [decks_coupling $P $c t]]
            dict merge $d [decks_mc $P [bench::corner mc2.mos_tt.cap_typ.27] t 2 21]
        }} $cand]]
        dict for {n t} $d { lappend out proto::deck ${cand}_$n $t }
    }
    interp delete $i
    return $out
}
# sizing/devchar.tcl's decks, as the script builds them (its `lappend decks` commands)
proc hyg::devchar_decks {} {
    set i [hyg::script_interp [file join $::root sizing devchar.tcl] {} {lappend decks}]
    set out {}
    foreach {n t} [$i eval {set decks}] { lappend out devchar $n $t }
    interp delete $i
    return $out
}
proc hyg::bad_decks {decks} {
    set bad {}
    foreach {p n t} $decks { set m [hyg::deck_bad $t]; if {$m ne ""} { lappend bad "$p $n: $m" } }
    return $bad
}

# ---- the checks, proven on fixtures first --------------------------------------------------
namespace eval fixture {}
source [file join $fix gen_bad.tcl]
source [file join $fix gen_good.tcl]
test check-fixtures {a generator without the line is flagged, in its source and in its deck;
    the same with it passes} -body {
    list [llength [hyg::scan [list [file join $fix gen_bad.tcl]]]] [hyg::scan [list [file join $fix gen_good.tcl]]] \
        [llength [hyg::deck_bad [fixture::deck_bad x.res]]] [hyg::deck_bad [fixture::deck_good x.res]] \
        [hyg::deck_bad "* no control\nv1 a 0 1\n.op\n.end\n"]
} -result {1 {} 1 {} {no .control block}}
test check-set-elsewhere {the line must be inside the block: set before .control, commented,
    or another value does not count} -body {
    lmap t [list "set num_threads=1\n.control\nop\n.endc" ".control\n* set num_threads=1\nop\n.endc" \
               ".control\nset num_threads=4\n.endc" ".control\nset num_threads=1\n.endc\n.control\nop\n.endc"] {
        llength [hyg::lacking $t]
    }
} -result {1 1 1 1}

# ---- generated decks ---------------------------------------------------------------------
test decks-tb {every form of every bench deck (xschem/tb) sets num_threads=1 in its control blocks} -body {
    hyg::bad_decks [hyg::tb_decks]
} -result {}
test decks-tb-all {every tb::*_deck proc and proto::deck is among the generators exercised} -body {
    set used [lsort -unique [concat [lmap {p n t} [hyg::tb_decks] {set p}] proto::deck]]
    set all [lmap p [concat [info procs ::tb::*_deck] [info procs ::proto::deck]] { string trimleft $p : }]
    lmap p $all { if {$p in $used} continue; set p }
} -result {}
test decks-proto {the element v2 prototype's decks (B, C, C0: transfer, current, coupling, Monte Carlo)} -body {
    set d [hyg::proto_decks]
    list [expr {[llength $d]/3 >= 12}] [hyg::bad_decks $d]
} -result {1 {}}
test decks-devchar {devchar's decks (MOS corners, Monte Carlo, capacitances, gain, MiM)} -body {
    set d [hyg::devchar_decks]
    list [expr {[llength $d]/3 >= 10}] [hyg::bad_decks $d]
} -result {1 {}}

# ---- every control block in the tree -----------------------------------------------------
test tree-blocks {every .control block in the tree's sources sets num_threads=1} -body {
    hyg::scan $sources
} -result {}
test tree-found {the scan sees the known generators (a scan that finds nothing proves nothing)} -body {
    set with {}
    foreach f $sources { if {[llength [hyg::blocks [rd $f]]]} { lappend with [string range $f [string length $root/] end] } }
    lmap f {sizing/devchar.tcl sizing/proto/lib.tcl xschem/tb/absdiff.tcl xschem/tb/array.tcl xschem/tb/store.tcl
            xschem/tb/word.tcl xschem/tb/wta.tcl scripts/gen_cace.tcl scripts/fit.tcl scripts/va_smoke.tcl
            xschem/tb/store_droop.sch xschem/tb/absdiff_transfer.sch} { if {$f in $with} continue; set f }
} -result {}
test tree-runners {every script that starts ngspice on a deck writes num_threads=1 into its runs' .spiceinit} -body {
    set runners {}; set bad {}
    foreach f $sources {
        set t [rd $f]
        if {![regexp {ngspice\s+-b} $t]} continue
        lappend runners [file tail $f]
        if {![regexp {set num_threads=1} $t]} { lappend bad [file tail $f] }
    }
    # the known runners are among those found (a scan that finds nothing proves nothing)
    list [lmap k {bench_lib.tcl devchar.tcl va_lib.tcl} { if {$k in $runners} continue; set k }] $bad
} -result {{} {}}

# ---- the runners, with a test double of ngspice --------------------------------------------
proc fake_path {} {
    file mkdir $::tmp/bin
    file copy -force [file join $::fix bin ngspice] $::tmp/bin/ngspice
    file attributes $::tmp/bin/ngspice -permissions 0755
    set ::path0 $::env(PATH); set ::env(PATH) "$::tmp/bin:$::env(PATH)"
}
proc res {f} { set d {}; foreach l [split [rd $f] \n] { if {[llength $l] == 2} { dict set d {*}$l } }; return $d }
test run-private {bench::run: two decks side by side, each ngspice in its own folder with
    num_threads=1 in its .spiceinit; their files come back into the run dir} -setup fake_path -body {
    set bench::jobs 2
    set d [file join $tmp run]
    bench::run $d [dict create a [fixture::deck_good a.res] b [fixture::deck_good b.res]]
    set ra [res $d/a.res]; set rb [res $d/b.res]
    set dn [file normalize $d]
    list [dict get $ra cwd] [dict get $rb cwd] [dict get $ra init] [dict get $rb init] \
        [expr {[dict get $ra t0] < [dict get $rb t1] && [dict get $rb t0] < [dict get $ra t1]}] \
        [file exists $d/a.log] [file exists $d/.run]
} -cleanup { set env(PATH) $path0 } -result [list [file normalize $tmp/run/.run/a] [file normalize $tmp/run/.run/b] 1 1 1 1 0]
test run-va {va::exec_deck: its deck's folder has a .spiceinit with num_threads=1} -setup fake_path -body {
    set d [file join $tmp va]
    va::exec_deck $d v [fixture::deck_good v.res] 0
    dict get [res $d/v.res] init
} -cleanup { set env(PATH) $path0 } -result 1
test cace-corner {gen_cace -corner: the quick run's spiceinit (num_threads=1) and xschem
    libraries are its own, under -out} -body {
    set q [file join $tmp q]
    exec [info nameofexecutable] [file join $root scripts gen_cace.tcl] -corner mos_tt.cap_typ.27 -out $q
    set ok 1
    foreach n {store absdiff} {
        regexp -line {spiceinit_path: "(.*)"} [rd $q/$n.yaml] -> si
        if {$si ne "$q/spiceinit" || ![file isdirectory $q/lib_$n]} { set ok 0 }
    }
    list $ok [regexp -line {^set num_threads=1$} [rd $q/spiceinit]]
} -result {1 1}

file delete -force $tmp
cleanupTests

# drc/run.tcl - sign-off DRC of layout cells (issue 5): Magic drc(full) and the kit's full
# KLayout deck (run_drc.py, maximal deck included; --no_density: density only on the finished
# array tile). A cell passes with zero violations in both.
#   tclsh drc/run.tcl ?-dir build/layout? ?-expect clean|fail:RULE|only:RULE? CELL ...
# -expect fail:RULE  planted-fault mode: the check passes when KLayout reports RULE (e.g. MIM.b).
# -expect only:RULE  edge-case mode: RULE is KLayout's only rule and Magic's only one, if any
#                    (a twin just past a limit must fail on that limit, not on a side effect).
# A crash or a hang (killed after 600 s) of the KLayout runner (no *_full.lyrdb, or a "Signal number" line) is a tool failure:
# rerun (up to 3 tries), never a pass. Prints one line per cell and "drc: N passed, M failed".
source [file join [file dirname [file normalize [info script]]] .. drc common.tcl]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python"}]

# KLayout report: dict rule -> count
proc lyrdb_counts {file} {
    set f [open $file]; set x [read $f]; close $f
    set counts [dict create]
    set items [regexp -all -inline {<item>.*?</item>} $x]
    foreach it $items {
        regexp {<category>'?([^<']*)'?</category>} $it - cat
        dict incr counts $cat
    }
    return $counts
}

set pass 0; set fail 0
foreach c $cells {
    set t0 [clock milliseconds]
    set gds [file join $dir $c.gds]
    set msgs {}
    set ok 1
    if {![file exists $gds]} {
        puts "FAIL $c: no $gds (make layout)"; incr fail; continue
    }
    # --- Magic drc(full)
    set mlog [file join $dir $c.magicdrc.log]
    catch {exec magic -dnull -noconsole -rcfile $rc [file join $root drc magic_drc.tcl] $dir $c </dev/null >$mlog 2>@1}
    set mres [file join $dir $c.magicdrc]
    set mcount ""
    if {[file exists $mres]} {
        set f [open $mres]; set mtext [read $f]; close $f
        regexp {total (\d+)} $mtext - mcount
    }
    if {$mcount eq ""} { set mcount "?"; set ok 0; lappend msgs "Magic DRC did not run (log $mlog)" } \
    elseif {$mcount > 0} { set ok 0; lappend msgs "Magic: $mcount ([string map {\n {; }} [string trim [regsub -all -line {^    .*$\n?} [regsub {^total \d+\n} $mtext {}] {}]]])" }
    # --- KLayout full deck, rerun on a tool failure
    set kcounts ""; set kran 0
    for {set try 1} {$try <= 3} {incr try} {
        set rd [file join $dir drc_$c]
        file delete -force $rd; file mkdir $rd
        set klog [file join $rd run.log]
        # one thread (--density_thr sets KLayout's thread count; its default, every core, is
        # where the maximal deck once hung at 100 % CPU): deterministic, no time limit; a crash
        # (no *_full.lyrdb, a signal) is rerun, counted
        catch {exec $python [file join $kit klayout tech drc run_drc.py] --path=$gds --topcell=$c --run_dir=$rd --no_density --mp=1 --density_thr=1 >$klog 2>@1}
        set f [open $klog]; set ktext [read $f]; close $f
        set full [glob -nocomplain -directory $rd *_full.lyrdb]
        if {[llength $full] == 1 && ![regexp {Signal number} $ktext]} {
            set kcounts [lyrdb_counts [lindex $full 0]]
            set kran 1
            break
        }
        puts "  $c: KLayout DRC tool failure (try $try; no *_full.lyrdb or a crash), rerunning"
    }
    if {!$kran} {
        set ok 0; set ktotal "?"
        lappend msgs "KLayout runner failed 3 times (tool failure, not a result; log $klog)"
    } else {
        set ktotal 0; dict for {k v} $kcounts { incr ktotal $v }
        if {$ktotal > 0} { set ok 0; lappend msgs "KLayout: $ktotal ([join [lmap {k v} $kcounts {format %s=%d $k $v}] {, }])" }
    }
    set s [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]]
    if {$expect eq "clean"} {
        if {$ok} { incr pass; puts "ok   $c: Magic 0, KLayout 0 ($s s)" } else { incr fail; puts "FAIL $c: [join $msgs {; }] ($s s)" }
    } else {
        lassign [split $expect :] mode rule
        # only: every other KLayout rule, and every Magic rule not named (RULE), is a failure
        set other {}
        if {$mode eq "only" && $kran} {
            set other [lsearch -all -inline -not -exact [dict keys $kcounts] $rule]
            if {$mcount ne "?"} {
                foreach {- why} [regexp -all -inline -line {^\d+ (.*)$} $mtext] {
                    if {[string first "($rule)" $why] < 0} { lappend other "Magic: $why" }
                }
            }
        }
        if {$kran && [dict exists $kcounts $rule] && ![llength $other]} {
            set only [expr {$mode eq "only" ? ", the only rule in both decks" : ""}]
            incr pass; puts "ok   $c: planted fault caught, KLayout $rule=[dict get $kcounts $rule] (Magic $mcount)$only ($s s)"
        } elseif {$kran && [dict exists $kcounts $rule]} {
            incr fail; puts "FAIL $c: $rule found, but other rules too: [join $other {, }] ($s s)"
        } else {
            incr fail; puts "FAIL $c: planted fault NOT caught by $rule: [join $msgs {; }] ($s s)"
        }
    }
}
puts "drc: $pass passed, $fail failed"
exit [expr {$fail > 0}]

# The open list (spec/open.tcl): every figure not yet met, one row each. Read as data
# (never evaluated), like spec/spec.tcl. Every gate that holds a figure against a limit
# judges it through openlist::judge:
#   PASS   the figure meets its limit and is not listed
#   FAIL   it misses (or was not measured) and is not listed: the run fails
#   OPEN   it misses (or was not measured) and is listed: printed, does not fail the run
#   FAIL   "take it off spec/open.tcl": listed, but it now passes
# A row covers (row, figure, view) at its corners (labels or glob patterns) in the runs it names. DRC, LVS, the
# guard ring and the LEF check never read the list: no rule is waived through it.
#   tclsh scripts/open_list.tcl print|release ?-open FILE?
#   tclsh scripts/open_list.tcl coverage -ledger FILE ?-run test? ?-open FILE?
# Source it for the procs; it needs results.tcl and spec_check.tcl beside it.
namespace eval openlist {
    variable dir [file dirname [file normalize [info script]]]
    variable keys {row figure view corners runs measured limit closes}
    # acceptance criteria of the brief that are not rows of the spec table: id {figure what}
    variable criteria {
        array_winner  {wrong "the transistor array picks the expected winner (one-hot win, address, valid) on every pattern"}
        views_winner  {mismatches "the behavioural and the transistor view pick the same winner on every pattern"}
        views_l1      {max_dl1_mV "the behavioural and the transistor view give L1 distances within the cross-view tolerance per word (spec/spec.tcl conditions, xview_l1_tol_mV)"}
        write_read    {wrong "the write-and-read pattern test (written through the decoder and switches, held, refreshed, searched) finds the expected winner"}
    }
    # views a figure is judged in; hand = the hand analysis (sizing/hand.tcl)
    variable views {schematic extracted layout behavioural hand}
    # runs: the make targets whose checks a row covers
    variable runs {test sizing sim mc array cace pex-sim views datasheet}
}
if {![namespace exists ::spec_check]} { source [file join $openlist::dir spec_check.tcl] }

proc openlist::default_path {} { file join [file dirname $::openlist::dir] spec open.tcl }
# the run (make target) a gate judges for: KENMATCH_RUN, set by the Makefile's targets
proc openlist::run {{default test}} {
    expr {[info exists ::env(KENMATCH_RUN)] && $::env(KENMATCH_RUN) ne "" ? $::env(KENMATCH_RUN) : $default}
}

proc openlist::Bad {path msg} {
    return -level 2 -code error -errorcode {OPEN MALFORMED} "$path: $msg"
}
# rows of the open list, validated against the spec table (row ids, figures)
proc openlist::load {{path ""} {spec ""}} {
    variable keys; variable criteria; variable views; variable runs
    if {$path eq ""} { set path [default_path] }
    if {$spec eq ""} { set spec [file join [file dirname [file dirname [file normalize $path]]] spec spec.tcl] }
    set figs [dict create]
    foreach r [spec_check::load_spec $spec] {
        dict set figs [dict get $r id] [lmap c [dict get $r checks] {lindex $c 0}]
    }
    dict for {id c} $criteria { dict set figs $id [list [lindex $c 0]] }
    set f [open $path]; set text [read $f]; close $f
    set kept {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] ne "#"} { lappend kept $line }
    }
    set text [join $kept \n]
    if {![string is list $text]} { Bad $path "not a valid Tcl list (unbalanced braces or quotes?)" }
    set rows {}; set i 0
    foreach row $text {
        incr i
        if {![string is list $row] || [llength $row] % 2} { Bad $path "row $i is not a dict" }
        foreach k $keys { if {![dict exists $row $k]} { Bad $path "row $i: missing key '$k'" } }
        dict for {k v} $row {
            if {$k ni $keys} { Bad $path "row $i: unknown key '$k'" }
            if {[string trim $v] eq ""} { Bad $path "row $i: '$k' is empty" }
        }
        set id [dict get $row row]
        if {![dict exists $figs $id]} { Bad $path "row $i: '$id' is neither a row of the spec table nor an acceptance criterion ([join [dict keys $criteria] {, }])" }
        set fig [dict get $row figure]
        if {$fig ni [dict get $figs $id]} {
            Bad $path "row $i: row '$id' has no figure '$fig' (it has [join [dict get $figs $id] {, }])"
        }
        if {[dict get $row view] ni $views} { Bad $path "row $i: view '[dict get $row view]' is not one of $views" }
        foreach r [dict get $row runs] { if {$r ni $runs} { Bad $path "row $i: run '$r' is not one of $runs" } }
        lappend rows $row
    }
    return $rows
}
# the open row covering (row, figure, view, corner) in run, or ""
proc openlist::find {rows id fig view corner run} {
    foreach r $rows {
        if {[dict get $r row] eq $id && [dict get $r figure] eq $fig && [dict get $r view] eq $view
            && $run in [dict get $r runs]} {
            # corners: labels, a scope (nominal, mc) or glob patterns (mos_*.cap_*.85)
            foreach pat [dict get $r corners] { if {[string match $pat $corner]} { return $r } }
        }
    }
    return ""
}
# verdict of one judged figure; ok: 1 met, 0 missed or not measured. Appends a line to the
# ledger ($::env(KENMATCH_LEDGER), one file per `make test`) that the coverage step reads.
proc openlist::judge {rows id fig view corner run ok value} {
    set r [find $rows $id $fig $view $corner $run]
    if {$ok} {
        set v [expr {$r eq "" ? "PASS" : "FAIL (listed in spec/open.tcl but passes: take it off spec/open.tcl)"}]
    } else {
        set v [expr {$r eq "" ? "FAIL" : "OPEN"}]
    }
    if {[info exists ::env(KENMATCH_LEDGER)] && $::env(KENMATCH_LEDGER) ne ""} {
        set f [open $::env(KENMATCH_LEDGER) a]
        puts $f [join [list $run $view $id $fig $corner [string map {| /} $value] [lindex $v 0]] |]
        close $f
    }
    return $v
}
# is a verdict a failure of the run
proc openlist::fails {verdict} { string match FAIL* $verdict }

proc openlist::print {rows} {
    set out "== open list (spec/open.tcl): [llength $rows] row(s) not yet met"
    foreach r $rows {
        dict with r {}
        append out "\nOPEN $row / $figure / $view / [join $corners { }] / runs [join $runs { }]: measured $measured; limit $limit; closes: $closes"
    }
    return $out
}

# Coverage of a run: every spec row's figure judged in each of the row's views at the
# corners its scope asks for (corner: the CI corners; nominal: typical; mc: the CI Monte
# Carlo; all: both), or listed. Views per row: spec/spec.tcl's optional `views` key
# (default schematic extracted).
# The CI corners and the CI Monte Carlo label (mc<mc_samples>.<mc_corner>) are the spec's
# conditions (spec/spec.tcl beside this folder), read when first asked for.
proc openlist::ci {} {
    variable ci_corners; variable ci_mc
    if {![info exists ci_corners] || ![info exists ci_mc]} {
        set c [spec_check::conditions [file join [file dirname $::openlist::dir] spec spec.tcl]]
        set ci_corners [dict get $c ci_corners]
        set ci_mc mc[dict get $c mc_samples].[dict get $c mc_corner]
    }
    list $ci_corners $ci_mc
}
proc openlist::coverage {rows spec ledger run} {
    lassign [ci] ci_corners ci_mc
    set seen [dict create]
    if {[file exists $ledger]} {
        set f [open $ledger]
        foreach l [split [read $f] \n] {
            set p [split $l |]
            if {[llength $p] != 7} continue
            lassign $p r view id fig corner - verdict
            if {$r eq $run && $verdict in {PASS OPEN}} { dict set seen [list $view $id $fig $corner] 1 }
        }
        close $f
    }
    set pass 0; set fail 0; set nopen 0; set lines {}
    foreach row [spec_check::load_spec $spec] {
        set views [expr {[dict exists $row views] ? [dict get $row views] : {schematic extracted}}]
        foreach c [dict get $row checks] {
            lassign $c fig - - scope
            set want [switch $scope {
                corner {set ci_corners}
                nominal {lindex $ci_corners 0}
                mc {list $ci_mc}
                default {concat $ci_corners [list $ci_mc]}
            }]
            foreach view $views {
                foreach corner $want {
                    set id [dict get $row id]
                    if {[dict exists $seen [list $view $id $fig $corner]]} { incr pass; continue }
                    set v [judge $rows $id $fig $view $corner $run 0 "not measured"]
                    if {[fails $v]} { incr fail } else { incr nopen }
                    lappend lines "coverage | $id | $fig | $view | $corner | not measured in this run | $v"
                }
            }
        }
    }
    list $pass $fail $nopen $lines
}

proc openlist::main {argv} {
    set cmd [lindex $argv 0]
    array set o [list -open [default_path] -ledger "" -run test -spec ""]
    foreach {k v} [lrange $argv 1 end] {
        if {![info exists o($k)]} { puts stderr "open_list: unknown option $k"; return 2 }
        set o($k) $v
    }
    if {$o(-spec) eq ""} { set o(-spec) [file join [file dirname $::openlist::dir] spec spec.tcl] }
    if {[catch {load $o(-open) $o(-spec)} rows]} { puts stderr $rows; return 2 }
    switch -- $cmd {
        print { puts [print $rows]; return 0 }
        release {
            if {[llength $rows]} {
                puts [print $rows]
                puts "release: refused, spec/open.tcl holds [llength $rows] row(s): [join [lmap r $rows {dict get $r row}] {, }]"
                return 1
            }
            puts "release: the open list is empty"; return 0
        }
        coverage {
            if {$o(-ledger) eq "" || ![file exists $o(-ledger)]} { puts "coverage: no ledger '$o(-ledger)'"; puts "coverage: 0 passed, 1 failed"; return 1 }
            lassign [coverage $rows $o(-spec) $o(-ledger) $o(-run)] p f n lines
            foreach l $lines { puts $l }
            puts "coverage: every spec row and figure judged in run '$o(-run)' in its views at the CI corners: $p measured, [expr {$f + $n}] not ([expr {$n}] listed)"
            puts "coverage: $p passed, $f failed, $n open"
            return [expr {$f > 0}]
        }
        default { puts stderr "usage: tclsh open_list.tcl print|release|coverage ?-open FILE? ?-ledger FILE? ?-run NAME?"; return 2 }
    }
}
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0] && ![info exists ::openlist::nested]} {
    exit [openlist::main $::argv]
}

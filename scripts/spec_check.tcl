# Specification checker: compares results files against spec/spec.tcl.
# Usage: tclsh scripts/spec_check.tcl -spec spec/spec.tcl -results DIR
#          -netlist schematic -corners {typ c2 ...} ?-mc {label ...}? ?-rows {id ...}?
#          ?-figures {fig ...}? ?-run test? ?-open spec/open.tcl|none?
# The first corner is the typical (nominal) one. Every figure is judged through the open
# list (scripts/open_list.tcl; -open defaults to open.tcl beside the spec, -run names the
# make target for it): PASS, FAIL, OPEN (listed, not met) or FAIL "take it off". A check
# outside -scopes or a missing figure is "not run"/"missing": a FAIL unless listed.
# Exit 0 no FAIL (OPEN allowed), 1 any FAIL, 2 malformed spec/results/open list or bad usage.

source [file join [file dirname [file normalize [info script]]] results.tcl]

namespace eval spec_check {
    variable keys {id brief checks unit bench cond revised}
    # optional keys: views (the views the row is judged in, default schematic extracted)
    variable optkeys {views}
}

proc spec_check::Bad {path msg} {
    return -level 2 -code error -errorcode {SPEC MALFORMED} "$path: $msg"
}

# Read the spec as data: strip comment lines, then treat the text as a list.
# Never eval: the table must not be able to run code.
# the file's entries as a list, comment lines stripped
proc spec_check::entries {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    set kept {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {lappend kept $line}
    }
    set text [join $kept \n]
    if {![string is list $text]} {Bad $path "not a valid Tcl list (unbalanced braces or quotes?)"}
    return $text
}
proc spec_check::load_spec {path} {
    variable keys
    set text [entries $path]
    set rows {}
    set ids {}
    set i 0
    foreach row $text {
        incr i
        if {![string is list $row] || [llength $row] % 2} {Bad $path "row $i is not a dict"}
        # the conditions entry (spec_check::conditions) is not a row
        if {[llength $row] == 2 && [lindex $row 0] eq "conditions"} continue
        set rid [expr {[dict exists $row id] ? [dict get $row id] : "?"}]
        set where "row $i ($rid)"
        foreach k $keys {
            if {![dict exists $row $k]} {Bad $path "$where: missing key '$k'"}
        }
        variable optkeys
        dict for {k -} $row {
            if {$k ni $keys && $k ni $optkeys} {Bad $path "$where: unknown key '$k'"}
        }
        if {![regexp {^[A-Za-z0-9_]+$} $rid]} {Bad $path "$where: bad id"}
        if {$rid in $ids} {Bad $path "$where: duplicate id"}
        lappend ids $rid
        set checks [dict get $row checks]
        if {![string is list $checks] || [llength $checks] == 0} {Bad $path "$where: checks is empty"}
        set norm {}
        foreach c $checks {
            if {![string is list $c] || [llength $c] ni {3 4}} {
                Bad $path "$where: check {$c} is not {figure op limit ?scope?}"
            }
            lassign $c fig op lim scope
            if {$scope eq ""} {set scope corner}
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $fig]} {Bad $path "$where: check {$c}: bad figure name '$fig'"}
            if {$op ni {<= >=}} {Bad $path "$where: check {$c}: op '$op' is not <= or >="}
            if {![results::finite $lim]} {Bad $path "$where: check {$c}: limit '$lim' is not a number"}
            if {$scope ni {corner mc nominal all}} {
                Bad $path "$where: check {$c}: scope '$scope' is not corner, mc, nominal or all"
            }
            lappend norm [list $fig $op $lim $scope]
        }
        dict set row checks $norm
        lappend rows $row
    }
    if {![llength $rows]} {Bad $path "no rows"}
    return $rows
}

# The conditions entry {conditions {key value ...}} of the spec, validated: every key
# present, known and well formed. Every bench, CI script, datasheet and check reads these.
namespace eval spec_check {
    variable default_spec [file join [file dirname [file dirname [file normalize [info script]]]] spec spec.tcl]
    variable condkeys {kit supply_V mos_corners cap_corners temps_C typical ci_corners cap_pairing
        mc_samples mc_corner mc_seed mc_fault_samples xview_l1_tol_mV xview_wta_tol_mV
        indep_tol extraction resolution nonnegative}
}
proc spec_check::conditions {{path ""}} {
    variable condkeys
    variable default_spec
    if {$path eq ""} { set path $default_spec }
    set text [entries $path]
    set found {}
    foreach e $text {
        if {[string is list $e] && [llength $e] == 2 && [lindex $e 0] eq "conditions"} { lappend found [lindex $e 1] }
    }
    if {[llength $found] != 1} {Bad $path "want one {conditions {...}} entry, found [llength $found]"}
    set c [lindex $found 0]
    if {![string is list $c] || [llength $c] % 2} {Bad $path "conditions: not a dict"}
    foreach k $condkeys { if {![dict exists $c $k]} {Bad $path "conditions: missing key '$k'"} }
    dict for {k v} $c { if {$k ni $condkeys} {Bad $path "conditions: unknown key '$k'"} }
    foreach k {supply_V mc_samples mc_seed mc_fault_samples xview_l1_tol_mV xview_wta_tol_mV indep_tol} {
        if {![results::finite [dict get $c $k]] || [dict get $c $k] <= 0} {Bad $path "conditions: $k '[dict get $c $k]' is not a positive number"}
    }
    foreach k {mc_samples mc_seed mc_fault_samples} {
        if {![string is integer -strict [dict get $c $k]]} {Bad $path "conditions: $k is not an integer"}
    }
    foreach t [dict get $c temps_C] { if {![string is integer -strict $t]} {Bad $path "conditions: temperature '$t' is not an integer"} }
    set pair [dict get $c cap_pairing]
    if {[llength $pair] % 2} {Bad $path "conditions: cap_pairing is not a dict"}
    dict for {m k} $pair {
        if {$m ni [dict get $c mos_corners] || $k ni [dict get $c cap_corners]} {Bad $path "conditions: cap_pairing $m $k is not in the grid"}
    }
    foreach l [concat [list [dict get $c typical] [dict get $c mc_corner]] [dict get $c ci_corners]] {
        set p [split $l .]
        if {[llength $p] != 3 || [lindex $p 0] ni [dict get $c mos_corners] || [lindex $p 1] ni [dict get $c cap_corners] || [lindex $p 2] ni [dict get $c temps_C]} {
            Bad $path "conditions: corner '$l' is not in the grid"
        }
        # every CI corner pairs its cornerMOShv with the CAP corner cap_pairing names
        if {![dict exists $pair [lindex $p 0]] || [dict get $pair [lindex $p 0]] ne [lindex $p 1]} {
            Bad $path "conditions: corner '$l' pairs [lindex $p 0] with [lindex $p 1], cap_pairing says [expr {[dict exists $pair [lindex $p 0]] ? [dict get $pair [lindex $p 0]] : "none"}]"
        }
    }
    if {[lindex [dict get $c ci_corners] 0] ne [dict get $c typical]} {Bad $path "conditions: the first CI corner is not the typical one"}
    set res [dict get $c resolution]
    if {[llength $res] % 2} {Bad $path "conditions: resolution is not a dict"}
    dict for {k v} $res { if {![results::finite $v] || $v <= 0} {Bad $path "conditions: resolution of $k '$v' is not a positive number"} }
    return $c
}
# the corner grid of the conditions: cornerMOShv x cornerCAP x temperature
proc spec_check::grid {c} {
    set l {}
    foreach m [dict get $c mos_corners] { foreach k [dict get $c cap_corners] { foreach t [dict get $c temps_C] { lappend l $m.$k.$t } } }
    return $l
}

# Core. opts: -spec -results -netlist -corners ?-mc? ?-rows?
# Returns dict: passed failed lines errors (malformed results messages).
# Spec or usage errors are raised, not returned.
proc spec_check::run {opts} {
    # -scopes: the check scopes this run covers (a run without Monte Carlo
    # says -scopes {corner nominal all}; its mc checks are listed as not run)
    set o [dict merge [list -mc {} -rows {} -figures {} -scopes {corner mc nominal all} -run [openlist::run] -open ""] $opts]
    foreach k {-spec -results -netlist -corners} {
        if {![dict exists $o $k] || [dict get $o $k] eq ""} {
            return -code error -errorcode {SPEC USAGE} "spec_check: $k is required"
        }
    }
    dict for {k -} $o {
        if {$k ni {-spec -results -netlist -corners -mc -rows -figures -scopes -run -open}} {
            return -code error -errorcode {SPEC USAGE} "spec_check: unknown option $k"
        }
    }
    set corners [dict get $o -corners]
    set mc [dict get $o -mc]
    set rows [load_spec [dict get $o -spec]]
    # the open list: beside the spec unless named; "none" for none
    set op [dict get $o -open]
    if {$op eq ""} { set op [file join [file dirname [dict get $o -spec]] open.tcl] ; if {![file exists $op]} { set op none } }
    set olist [expr {$op eq "none" ? {} : [openlist::load $op [dict get $o -spec]]}]
    set run [dict get $o -run]
    set view [dict get $o -netlist]
    set nopen 0
    set sel [dict get $o -rows]
    set ids [lmap r $rows {dict get $r id}]
    foreach id $sel {
        if {$id ni $ids} {return -code error -errorcode {SPEC USAGE} "spec_check: no row '$id' in the spec"}
    }
    # -figures: the figures this run checks (a selection the caller names; the coverage
    # step of `make test` holds every figure of every row to account)
    set fsel [dict get $o -figures]
    set allf [concat {*}[lmap r $rows {lmap c [dict get $r checks] {lindex $c 0}}]]
    foreach f $fsel {
        if {$f ni $allf} {return -code error -errorcode {SPEC USAGE} "spec_check: no figure '$f' in the spec"}
    }
    set passed 0; set failed 0; set lines {}; set errors {}
    array set cache {}
    foreach row $rows {
        dict with row {}
        if {[llength $sel] && $id ni $sel} continue
        foreach c $checks {
            lassign $c fig op lim scope
            if {[llength $fsel] && $fig ni $fsel} continue
            if {$scope ni [dict get $o -scopes]} {
                # not run: a failure unless the open list holds it (corner = the scope)
                set v [openlist::judge $olist $id $fig $view $scope $run 0 "not run"]
                if {[openlist::fails $v]} { incr failed } else { incr nopen }
                lappend lines [join [list $id $fig $scope "\"$brief\"" "$op $lim $unit" "not run (scope $scope not in this run)" $v] " | "]
                continue
            }
            set where [switch $scope {
                corner {set corners}
                nominal {lindex $corners 0}
                mc {set mc}
                all {concat $corners $mc}
            }]
            # An mc check with no MC runs given must not vanish silently.
            if {![llength $where]} {set where {(no-mc-runs)}}
            set seen {}
            foreach corner $where {
                if {$corner in $seen} continue
                lappend seen $corner
                set file [results::path [dict get $o -results] $bench [dict get $o -netlist] $corner]
                if {![info exists cache($file)]} {
                    if {![file exists $file]} {
                        set cache($file) {missing {}}
                    } elseif {[catch {results::read $file} figs eo]} {
                        # Unreadable or malformed: report once, count nothing for it.
                        set cache($file) {malformed {}}
                        lappend errors $figs
                    } else {
                        set cache($file) [list ok $figs]
                    }
                }
                lassign $cache($file) state figs
                if {$state eq "malformed"} continue
                if {[dict exists $figs $fig]} {
                    set value [dict get $figs $fig]
                    set ok [expr {$op eq "<=" ? $value <= $lim : $value >= $lim}]
                } else {
                    set value missing
                    set ok 0
                }
                set verdict [openlist::judge $olist $id $fig $view $corner $run $ok $value]
                if {$verdict eq "PASS"} { incr passed } elseif {$verdict eq "OPEN"} { incr nopen } else { incr failed }
                lappend lines [join [list $id $fig $corner "\"$brief\"" "$op $lim $unit" $value $verdict] " | "]
            }
        }
    }
    dict create passed $passed failed $failed open $nopen lines $lines errors $errors
}

# CLI options: each -flag takes the words up to the next -flag, joined and read
# as a list, so -corners "a b", -corners a b and a shell-passed {a b} all work.
proc spec_check::parse_argv {argv} {
    set opts [dict create]
    set key ""
    foreach w $argv {
        if {[regexp {^-[a-z]+$} $w]} {
            set key $w
            dict set opts $key {}
        } elseif {$key eq ""} {
            return -code error -errorcode {SPEC USAGE} "spec_check: unexpected argument '$w'"
        } else {
            dict set opts $key [string trimleft "[dict get $opts $key] $w"]
        }
    }
    dict for {k v} $opts {
        if {![string is list $v]} {return -code error -errorcode {SPEC USAGE} "spec_check: $k value is not a list"}
        # Unquoted {a b} in a shell arrives as "{a" "b}": unwrap the one group.
        if {[llength $v] == 1 && [string match "\{*\}" $v]} {dict set opts $k [lindex $v 0]}
    }
    return $opts
}

proc spec_check::main {argv} {
    set usage "usage: tclsh spec_check.tcl -spec FILE -results DIR -netlist NAME -corners {typ ...} ?-mc {label ...}? ?-rows {id ...}? ?-figures {fig ...}? ?-scopes {corner mc nominal all}? ?-run test? ?-open FILE|none?"
    if {[catch {parse_argv $argv} opts]} {
        puts stderr $opts; puts stderr $usage; return 2
    }
    # -netlist "schematic extracted": one report with a column per netlist (post-layout beside
    # schematic); every netlist's checks count
    if {[dict exists $opts -netlist] && [llength [dict get $opts -netlist]] > 1} {
        return [side_by_side $opts]
    }
    if {[catch {run $opts} r]} {
        puts stderr $r
        if {[string match "spec_check:*" $r]} {puts stderr $usage}
        return 2
    }
    foreach l [dict get $r lines] {puts $l}
    foreach e [dict get $r errors] {puts stderr "spec_check: malformed results: $e"}
    set sum "spec_check: [dict get $r passed] passed, [dict get $r failed] failed, [dict get $r open] open"
    if {[llength [dict get $r errors]]} {append sum ", [llength [dict get $r errors]] malformed results files"}
    puts $sum
    expr {[llength [dict get $r errors]] ? 2 : [dict get $r failed] ? 1 : 0}
}

# several netlists: rows keyed by id, figure, corner; one "netlist: value VERDICT" column each
proc spec_check::side_by_side {opts} {
    set nls [dict get $opts -netlist]
    set passed 0; set failed 0; set nopen 0; set nerr 0; set keys {}
    foreach nl $nls {
        dict set opts -netlist $nl
        if {[catch {run $opts} r]} { puts stderr $r; return 2 }
        incr passed [dict get $r passed]; incr failed [dict get $r failed]; incr nopen [dict get $r open]
        foreach e [dict get $r errors] { puts stderr "spec_check: malformed results: $e"; incr nerr }
        foreach l [dict get $r lines] {
            # (the brief may hold "|": the key is the first three fields, value and verdict the last two)
            set f [split $l |]
            set k [lmap x [lrange $f 0 2] {string trim $x}]
            if {$k ni $keys} { lappend keys $k; set head($k) [string trim [join [lrange $f 0 end-2] |]] }
            set col($k,$nl) "$nl: [string trim [lindex $f end-1]] [string trim [lindex $f end]]"
        }
    }
    foreach k $keys {
        set cols [lmap nl $nls { expr {[info exists col($k,$nl)] ? $col($k,$nl) : "$nl: -"} }]
        puts [join [concat [list $head($k)] $cols] " | "]
    }
    puts "spec_check: $passed passed, $failed failed, $nopen open ([join $nls { + }])[expr {$nerr ? ", $nerr malformed results files" : ""}]"
    expr {$nerr ? 2 : $failed ? 1 : 0}
}

# the open list (its file may be run as a program: not from here)
namespace eval ::openlist { variable nested 1 }
source [file join [file dirname [file normalize [info script]]] open_list.tcl]
unset ::openlist::nested

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [spec_check::main $::argv]
}

# One specification, read everywhere: every consumer of spec/spec.tcl (its rows' limits and
# its {conditions {...}} entry) is read under DIR as text or data and each value it carries or
# uses is compared with DIR/spec/spec.tcl.
#   tclsh scripts/spec_consistency.tcl ?-root DIR?          (DIR: default the repository root)
# One line per compared value, "ok|FAIL <file>: <what> <value> vs spec <value>", then
# "consistency: N passed, M failed"; exit 1 on any FAIL, 2 on bad usage or a malformed spec.
#
# What is compared:
#  - cace/*.yaml (tcllib yaml): every limit (maximum/minimum of a parameter's result, named
#    "row (figure)" in its display) against the spec row's op and limit; PDK against kit; the
#    default conditions (vdd, corner, cap_corner, temperature typical) against supply_V and the
#    typical corner; every parameter's corner, cap_corner, temperature and vdd enumeration
#    against the grid (mos_corners, cap_corners, temps_C) and supply_V.
#  - every corner label literal, (mcN.)?mos_XX.cap_YYY.T, in Makefile, scripts/*.tcl,
#    xschem/tb/*.tcl, sizing/proto/*.tcl, pex/*.tcl, cace/*.yaml. Rule, by the file's kind:
#      CI file: scripts/ci_*.tcl, scripts/pex_sim.tcl, sizing/proto/ci.tcl and every script the
#        recipes of `make test`'s steps run (make -n): only the CI corners (ci_corners) and
#        the CI Monte Carlo labels mc<mc_samples>.<mc_corner>, mc<mc_fault_samples>.<mc_corner>;
#      full-grid consumer: a file that enumerates the grid (spec_check::grid, spec_cond.tcl
#        grid; the CACE datasheets): any corner of the grid;
#      any other file: a corner of the grid whose MOS corner, if cap_pairing names it (the CI
#        extremes), carries the paired CAP corner;
#    and in every file an mcN label has N = mc_samples or mc_fault_samples. The expanded
#    recipes of `make test`'s steps (make -n) hold the CI rule too.
#  - the values the consumers use, evaluated from their own statements (never the whole
#    script): the CI scripts' corners and Monte Carlo labels, ci_array's -i_tol, pex_sim's
#    -corners, run_bench's -seed and -corners defaults, compare_views' -tol_mV, -wta_tol_mV and
#    -corner defaults, open_list's CI corners and MC label, cace_lib's grid, supply and short
#    set, gen_cace's -vdd default, the datasheet's typical corner (its min/typ/max cell) and
#    temperatures (its operating-conditions table), sizes.tcl's vdd_V and hand.tcl's VDD
#    against supply_V, proto ci.tcl's and run.tcl's corner, pex/run.tcl's mode and cthresh
#    (extraction), pex/magic_pex.tcl's cthresh and coupling; the Makefile's CORNERS_FULL,
#    CACE_SHORT, N and PEX_MODE (make --eval print) and the -corners/-mc lists of the expanded
#    array, mc and sim recipes (make -n).
package require yaml
set here [file dirname [file normalize [info script]]]
source [file join $here spec_check.tcl]

namespace eval consistency {
    variable pass 0
    variable fail 0
    variable dir ""
    variable C {}
    # corner label literal
    variable lre {(mc(\d+)\.)?(mos_\w\w)\.(cap_\w+)\.(-?\d+)}
}

# ------------------------------------------------------------------ reporting
proc consistency::rel {f} {
    variable dir
    set f [file normalize $f]
    if {[string first $dir/ $f] == 0} { return [string range $f [string length $dir/] end] }
    return $f
}
proc consistency::line {ok file what value spec} {
    variable pass; variable fail
    if {$ok} { incr pass } else { incr fail }
    puts "[expr {$ok ? "ok" : "FAIL"}] [rel $file]: $what $value vs spec $spec"
}
# a value (number or list of words/numbers) equal to the spec's: numbers compare as numbers
proc consistency::same {a b} {
    if {![string is list $a] || ![string is list $b]} { return [expr {$a eq $b}] }
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b {
        if {[string is double -strict $x] && [string is double -strict $y]} {
            if {double($x) != double($y)} { return 0 }
        } elseif {$x ne $y} { return 0 }
    }
    return 1
}
proc consistency::cmp {file what value spec_what spec_value} {
    set ok [same $value $spec_value]
    set shown [show $value]
    if {!$ok && [string is list $value] && [string is list $spec_value] && [llength $value] > 6} {
        # a long list (the grid): name what differs
        set extra [lmap x $value { expr {$x in $spec_value ? [continue] : $x} }]
        set miss [lmap x $spec_value { expr {$x in $value ? [continue] : $x} }]
        append shown [expr {[llength $extra] || [llength $miss] ? " (not in spec: [show $extra]; missing: [show $miss])" : " (order differs)"}]
    }
    line $ok $file $what $shown "$spec_what [show $spec_value]"
}
# a value as printed: long lists (the grid) shortened
proc consistency::show {v} {
    if {$v eq ""} { return "(none)" }
    if {[string is list $v] && [llength $v] > 6} { return "[lrange $v 0 1] ... [lindex $v end] ([llength $v])" }
    return $v
}

# ------------------------------------------------------------------ reading consumers
proc consistency::slurp {f} {
    set ch [open $f]; fconfigure $ch -encoding utf-8; set t [read $ch]; close $ch
    return $t
}
# top-level commands of a Tcl file, as text (a proc body is one command)
proc consistency::statements {f} {
    set out {}; set cur ""
    foreach l [split [slurp $f] \n] {
        if {$cur eq "" && [regexp {^\s*(#|$)} $l]} continue
        append cur $l \n
        if {[info complete $cur]} { lappend out [string trim $cur]; set cur "" }
    }
    return $out
}
# the first top-level command of f matching re, or ""
proc consistency::stmt {f re} {
    foreach s [statements $f] { if {[regexp $re $s]} { return $s } }
    return ""
}
# a scratch interpreter holding DIR's spec_check (and its open list), root/::root = DIR,
# here = the consumer's folder; exit turned into an error
proc consistency::probe_interp {file} {
    variable dir
    set i [interp create]
    $i eval [list set ::root $dir]
    $i eval [list set ::here [file dirname [file normalize $file]]]
    $i eval [list set ::argv {}]
    $i eval [list set ::argv0 spec_consistency_probe]
    $i eval {rename exit {}; proc exit {args} { error "exit $args" }}
    $i eval [list source [file join $dir scripts spec_check.tcl]]
    return $i
}
# evaluate, in order, the first top-level command of file matching each regexp of res (a
# missing one is an error), after the prelude; returns {ok interp|message}
proc consistency::probe {file res {prelude ""}} {
    if {![file exists $file]} { return [list 0 "no such file"] }
    set i [probe_interp $file]
    if {[catch {$i eval $prelude} m]} { interp delete $i; return [list 0 "prelude: $m"] }
    foreach re $res {
        set s [stmt $file $re]
        if {$s eq ""} { interp delete $i; return [list 0 "no statement matching /$re/"] }
        if {[catch {$i eval $s} m]} { interp delete $i; return [list 0 "[lindex [split $s \n] 0]: $m"] }
    }
    list 1 $i
}
# compare variables of a probed file: items {what varname spec_what spec_value}
proc consistency::probe_cmp {file res prelude items} {
    lassign [probe $file $res $prelude] ok i
    if {!$ok} {
        foreach it $items { lassign $it what - sw sv; line 0 $file $what "not evaluated ($i)" "$sw [show $sv]" }
        return
    }
    foreach it $items {
        lassign $it what var sw sv
        if {[catch {$i eval [list set $var]} v]} { line 0 $file $what "not set ($v)" "$sw [show $sv]"; continue }
        cmp $file $what $v $sw $sv
    }
    interp delete $i
}

# ------------------------------------------------------------------ make
proc consistency::make {args} {
    variable dir; variable C
    set env [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES -u N -u PEX_MODE -u CACE_CORNERS -u CORNERS_FULL \
        PDK=[dict get $C kit]]
    if {[catch {exec -ignorestderr {*}$env make --no-print-directory -C $dir {*}$args 2>@1} out]} {
        return -code error [string trim $out]
    }
    return $out
}
# one dry run (make -n) of the Makefile: the values of vars (print-VAR goals, "<<VAR=value>>")
# and the expanded recipes of targets, each after a "<<goal T>>" mark; returns a dict
# vars {VAR value ...} goals {T text ...}
proc consistency::makedry {vars targets} {
    set goals [lmap v $vars {string cat print- $v}]
    foreach t $targets { lappend goals mark-$t $t }
    set out [make -n --eval {print-%: ; @echo '<<$*=$($*)>>'} --eval {mark-%: ; @echo '<<goal $*>>'} {*}$goals]
    set r [dict create vars {} goals {}]
    foreach {- k v} [regexp -all -inline -line {<<(\w+)=(.*)>>} $out] { dict set r vars $k $v }
    set cur ""; set g {}
    foreach l [split $out \n] {
        if {[regexp {<<goal (\S+)>>} $l -> cur]} { dict set g $cur ""; continue }
        if {$cur ne ""} { dict append g $cur $l\n }
    }
    dict set r goals $g
    return $r
}

# ------------------------------------------------------------------ the checks
proc consistency::check_yaml {f} {
    variable C
    set spec [spec_check::load_spec [file join $consistency::dir spec spec.tcl]]
    set lim {}
    foreach r $spec { foreach ch [dict get $r checks] { lassign $ch fig op l; dict set lim [dict get $r id] $fig [list $op $l] } }
    if {[catch {yaml::yaml2dict [slurp $f]} y]} { line 0 $f "YAML" "unreadable ($y)" "a CACE datasheet"; return }
    lassign [split [dict get $C typical] .] tm tc tt
    cmp $f "PDK" [expr {[dict exists $y PDK] ? [dict get $y PDK] : ""}] kit [dict get $C kit]
    foreach {k want sw} [list vdd [dict get $C supply_V] supply_V corner $tm "typical's MOS corner" \
                              cap_corner $tc "typical's CAP corner" temperature $tt "typical's temperature"] {
        set v [expr {[dict exists $y default_conditions $k typical] ? [dict get $y default_conditions $k typical] : ""}]
        cmp $f "default_conditions $k typical" $v $sw $want
    }
    if {![dict exists $y parameters]} { line 0 $f parameters "(none)" "the datasheet's parameters"; return }
    dict for {p pd} [dict get $y parameters] {
        foreach {k want sw} [list corner [dict get $C mos_corners] mos_corners cap_corner [dict get $C cap_corners] cap_corners \
                                  temperature [dict get $C temps_C] temps_C vdd [list [dict get $C supply_V]] supply_V] {
            set v [expr {[dict exists $pd conditions $k enumerate] ? [dict get $pd conditions $k enumerate] : ""}]
            cmp $f "$p conditions $k enumerate" $v $sw $want
        }
        if {![dict exists $pd spec]} continue
        dict for {r rd} [dict get $pd spec] {
            set disp [expr {[dict exists $rd display] ? [dict get $rd display] : ""}]
            set has {}
            foreach m {maximum minimum} { if {[dict exists $rd $m value]} { lappend has $m [dict get $rd $m value] } }
            if {![regexp {^(\w+) \((\w+)\)$} $disp -> id fig]} {
                # a companion result without a limit ("gain"): nothing to compare unless it has one
                if {[llength $has]} { line 0 $f "$p $r limit" $has "a display \"row (figure)\" naming the spec row" }
                continue
            }
            if {![dict exists $lim $id $fig]} { line 0 $f "$p $r ($id $fig) limit" [show $has] "no row $id figure $fig"; continue }
            lassign [dict get $lim $id $fig] op l
            set want [list [expr {$op eq "<=" ? "maximum" : "minimum"}] $l]
            if {[llength $has] != 2} { line 0 $f "$p $r ($fig) limit" [show $has] "$id $fig $op $l"; continue }
            line [expr {[lindex $has 0] eq [lindex $want 0] && [same [lindex $has 1] $l]}] $f "$p $r ($fig) limit" $has "$id $fig $op $l"
        }
    }
}

# corner label literals of one file under its rule (kind: ci, full, paired)
proc consistency::check_labels {f kind} {
    variable C; variable lre
    set grid [spec_check::grid $C]
    set pair [dict get $C cap_pairing]
    set ns [list [dict get $C mc_samples] [dict get $C mc_fault_samples]]
    set mcl [lmap n $ns {string cat mc $n . [dict get $C mc_corner]}]
    set seen {}
    set ln 0
    foreach l [split [slurp $f] \n] {
        incr ln
        foreach {lab - n m k t} [regexp -all -inline -- $lre $l] {
            if {[dict exists $seen $lab]} continue
            dict set seen $lab 1
            set base $m.$k.$t
            set what "corner label (line $ln, [dict get {ci "CI file" full "full-grid consumer" paired "paired corners"} $kind])"
            if {$base ni $grid} {
                line 0 $f $what $lab "grid [join [dict get $C mos_corners] /].[join [dict get $C cap_corners] /].[join [dict get $C temps_C] /]"
            } elseif {$n ne "" && $n ni $ns} {
                line 0 $f $what $lab "mc_samples [dict get $C mc_samples] or mc_fault_samples [dict get $C mc_fault_samples]"
            } elseif {$kind ne "full" && [dict exists $pair $m] && [dict get $pair $m] ne $k} {
                line 0 $f $what $lab "cap_pairing $m $k -> $m [dict get $pair $m]"
            } elseif {$kind eq "ci" && $lab ni [concat [dict get $C ci_corners] $mcl]} {
                line 0 $f $what $lab "ci_corners [dict get $C ci_corners] or [join $mcl { or }]"
            } else {
                set sv [switch $kind {
                    ci {string cat "ci_corners or the CI Monte Carlo labels"}
                    full {string cat "grid"}
                    default {string cat "grid, cap_pairing"}
                }]
                line 1 $f $what $lab $sv
            }
        }
    }
}

proc consistency::check_makefile {} {
    variable dir; variable C; variable lre
    set mf [file join $dir Makefile]
    set grid [spec_check::grid $C]
    set typ [dict get $C typical]
    set mc mc[dict get $C mc_samples].[dict get $C mc_corner]
    set want [list CORNERS_FULL grid $grid CACE_SHORT ci_corners [dict get $C ci_corners] \
                   N mc_samples [dict get $C mc_samples] PEX_MODE "extraction mode" [dict get $C extraction mode]]
    if {[catch {makedry [lmap {k a b} $want {set k}] {sim mc array test}} dry]} {
        set dry [dict create vars {} goals {} error $dry]
    }
    foreach {var sw w} $want {
        if {![dict exists $dry vars $var]} {
            line 0 $mf "make variable $var" "not evaluated ([expr {[dict exists $dry error] ? [dict get $dry error] : "no value"}])" "$sw [show $w]"
            continue
        }
        cmp $mf "make variable $var" [dict get $dry vars $var] $sw $w
    }
    # the -corners/-mc lists of the expanded recipes of the grid, MC and array targets
    foreach t {sim mc array} {
        if {![dict exists $dry goals $t]} { line 0 $mf "make -n $t" "no recipe" "its corners"; continue }
        set out [dict get $dry goals $t]
        set n 0; set seen {}
        foreach {- opt q w} [regexp -all -inline -- {-(corners|mc) (?:"([^"]*)"|([^\s"]+))} $out] {
            set v [expr {$q ne "" ? $q : $w}]
            incr n
            if {[dict exists $seen $opt,$v]} continue
            dict set seen $opt,$v 1
            set cls ""
            foreach {name set} [list grid $grid "typical + grid" [concat [list $typ] $grid] ci_corners [dict get $C ci_corners] \
                                    typical [list $typ] "mc<mc_samples>.<mc_corner>" [list $mc]] {
                if {$v eq $set} { set cls $name; break }
            }
            set short [show $v]
            if {$t eq "mc"} {
                line [expr {$cls eq "mc<mc_samples>.<mc_corner>"}] $mf "make -n $t: -$opt" $short "mc [show $mc]"
            } else {
                line [expr {$cls ne ""}] $mf "make -n $t: -$opt" $short [expr {$cls ne "" ? $cls : "one of grid, typical + grid, ci_corners, typical, $mc"}]
            }
        }
        if {!$n} { line 0 $mf "make -n $t" "no -corners list" "its corners" }
    }
    # the recipes of `make test`'s steps: CI corners and CI Monte Carlo labels only
    set ci {}
    if {![dict exists $dry goals test] || ![regexp {run_steps\.tcl\s+([^\n]*)} [dict get $dry goals test] -> steps]} {
        line 0 $mf "make -n test" "no run_steps.tcl step list" "the CI steps"
        return {}
    }
    if {[catch {make -n {*}$steps} out]} { line 0 $mf "make -n of the test steps" "failed ($out)" "their recipes"; return {} }
    set allowed [concat [dict get $C ci_corners] [lmap n [list [dict get $C mc_samples] [dict get $C mc_fault_samples]] {string cat mc $n . [dict get $C mc_corner]}]]
    set seen {}
    foreach {lab - - - - -} [regexp -all -inline -- $lre $out] {
        if {[dict exists $seen $lab]} continue
        dict set seen $lab 1
        line [expr {$lab in $allowed}] $mf "make -n test steps: corner label" $lab "ci_corners or the CI Monte Carlo labels"
    }
    if {![dict size $seen]} { line 1 $mf "make -n test steps: corner labels" "(none typed)" "ci_corners" }
    # the scripts those recipes run: CI files
    foreach s [regexp -all -inline {(?:scripts|sizing/proto|pex|xschem/tb)/\w+\.tcl} $out] { dict set ci $s 1 }
    return [dict keys $ci]
}

proc consistency::check_values {} {
    variable dir; variable C
    set ci [dict get $C ci_corners]; set typ [dict get $C typical]
    set mc mc[dict get $C mc_samples].[dict get $C mc_corner]
    set mcf mc[dict get $C mc_fault_samples].[dict get $C mc_corner]
    set S [file join $dir scripts]
    # CI scripts
    probe_cmp $S/ci_sim.tcl {{^set COND } {^set corners } {^set tt } {^set mc } {^set mcf }} "" [list \
        [list "corners" corners ci_corners $ci] [list "typical" tt typical $typ] \
        [list "Monte Carlo label" mc "mc<mc_samples>.<mc_corner>" $mc] [list "planted-fault Monte Carlo label" mcf "mc<mc_fault_samples>.<mc_corner>" $mcf]]
    probe_cmp $S/ci_array.tcl {{^set COND } {^array set o } {^set corners } {^set tt } {^set mc }} "" [list \
        [list "-i_tol default" o(-i_tol) indep_tol [dict get $C indep_tol]] [list "corners" corners ci_corners $ci] \
        [list "typical" tt typical $typ] [list "Monte Carlo label" mc "mc<mc_samples>.<mc_corner>" $mc]]
    probe_cmp $S/pex_sim.tcl {{^set COND } {^array set o }} "" [list [list "-corners default" o(-corners) ci_corners $ci]]
    probe_cmp $S/run_bench.tcl {{^set COND } {^array set o }} "" [list \
        [list "-seed default" o(-seed) mc_seed [dict get $C mc_seed]] [list "-corners default" o(-corners) typical $typ]]
    probe_cmp $S/compare_views.tcl {{^array set o }} "" [list \
        [list "-tol_mV default" o(-tol_mV) xview_l1_tol_mV [dict get $C xview_l1_tol_mV]] \
        [list "-wta_tol_mV default" o(-wta_tol_mV) xview_wta_tol_mV [dict get $C xview_wta_tol_mV]] \
        [list "-corner default" o(-corner) typical $typ]]
    # the open list's coverage corners
    set f $S/open_list.tcl
    lassign [probe $f {} {lassign [openlist::ci] ci_corners ci_mc}] ok i
    if {$ok} {
        cmp $f "openlist::ci CI corners" [$i eval {set ci_corners}] ci_corners $ci
        cmp $f "openlist::ci Monte Carlo label" [$i eval {set ci_mc}] "mc<mc_samples>.<mc_corner>" $mc
        interp delete $i
    } else { line 0 $f "openlist::ci" "not evaluated ($i)" "ci_corners, $mc" }
    # the CACE flow
    set f $S/cace_lib.tcl
    lassign [probe $f {} [list source $f]] ok i
    if {$ok} {
        foreach {what cmd sw want} [list "cace::mos" {set cace::mos} mos_corners [dict get $C mos_corners] \
                "cace::caps" {set cace::caps} cap_corners [dict get $C cap_corners] \
                "cace::temps" {set cace::temps} temps_C [dict get $C temps_C] \
                "cace::full_corners" {cace::full_corners} grid [spec_check::grid $C] \
                "cace::short" {set cace::short} ci_corners $ci \
                "cace::vdd" {set cace::vdd} supply_V [dict get $C supply_V]] {
            if {[catch {$i eval $cmd} v]} { line 0 $f $what "not set ($v)" "$sw [show $want]" } else { cmp $f $what $v $sw $want }
        }
        interp delete $i
    } else { line 0 $f "cace lists" "not evaluated ($i)" "mos_corners, cap_corners, temps_C, ci_corners, supply_V" }
    # (its prelude: cace_lib, the sizes as S, -vdd not given)
    set pre [list source $S/cace_lib.tcl]
    append pre "\n" [list namespace eval ::sz [list source [file join $dir sizing sizes.tcl]]] "\n" {array set S [array get ::sz::size]; array set o {-vdd ""}}
    probe_cmp $S/gen_cace.tcl {{^if \{\$o\(-vdd\) eq ""\}}} $pre [list [list "-vdd default" o(-vdd) supply_V [dict get $C supply_V]]]
    # the datasheet: the typical column is the typical corner's value; the temperatures
    set f $S/datasheet.tcl
    lassign [probe $f {} [list source $f]] ok i
    if {$ok} {
        set vals {}; set k 10
        foreach c [spec_check::grid $C] { dict set vals $c [incr k] }
        if {[catch {$i eval [list datasheet::cell $vals <= 1000]} cell] || ![regexp {^\S+ / (\S+) / } $cell -> shown]} {
            line 0 $f "typical corner (min / typ / max cell)" "not evaluated ($cell)" "typical $typ"
        } else {
            set got "(none)"
            dict for {c v} $vals { if {$shown eq $v} { set got $c } }
            cmp $f "typical corner (min / typ / max cell)" $got typical $typ
        }
        set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] spec_consistency_ds.[pid].md]
        if {[catch {$i eval [list datasheet::write {} $tmp]} m] || ![regexp -line {^\| temperature \| (.*) C; } [slurp $tmp] -> temps]} {
            line 0 $f "temperatures (operating conditions)" "not evaluated ($m)" "temps_C [dict get $C temps_C]"
        } else {
            cmp $f "temperatures (operating conditions)" [regexp -all -inline {[^\s/]+} $temps] temps_C [dict get $C temps_C]
        }
        file delete $tmp
        interp delete $i
    } else { line 0 $f "datasheet" "not evaluated ($i)" "typical $typ" }
    # sizing: the supply
    set f [file join $dir sizing sizes.tcl]
    lassign [probe $f {} [list namespace eval ::sz [list source $f]]] ok i
    if {$ok} {
        cmp $f "size(vdd_V)" [expr {[$i eval {info exists ::sz::size(vdd_V)}] ? [$i eval {set ::sz::size(vdd_V)}] : ""}] supply_V [dict get $C supply_V]
        interp delete $i
    } else { line 0 $f "size(vdd_V)" "not evaluated ($i)" "supply_V [dict get $C supply_V]" }
    probe_cmp [file join $dir sizing hand.tcl] {{^set VDD }} [list array set ::opt [list -spec [file join $dir spec spec.tcl]]] \
        [list [list "VDD" VDD supply_V [dict get $C supply_V]]]
    # the element v2 prototype
    probe_cmp [file join $dir sizing proto ci.tcl] {{^set corner }} [list set ::root $dir] [list [list "corner" corner typical $typ]]
    probe_cmp [file join $dir sizing proto run.tcl] {{^array set o }} "" [list [list "-corners default" o(-corners) typical $typ]]
    # extraction
    set ext [dict get $C extraction]
    probe_cmp [file join $dir pex run.tcl] {{^set pargs } {^set EXT } {^if \{\$mode eq ""\}} {^set cthresh }} [list set ::root $dir] [list \
        [list "mode default" mode "extraction mode" [dict get $ext mode]] \
        [list "cthresh" cthresh "extraction cthresh_fF" [dict get $ext cthresh_fF]]]
    set f [file join $dir pex run.tcl]
    if {[file exists $f]} {
        set t [slurp $f]
        if {![regexp {exec (\w+)[^\n]*magic_pex\.tcl} $t -> tool]} { set tool "(none)" }
        line [expr {$tool eq [dict get $ext tool]}] $f "extraction tool" $tool "extraction tool [dict get $ext tool]"
        set passes [regexp {magic_pex\.tcl\]\s+\$dir\s+\$c\s+\$out\s+\$mode\s+\$cthresh\s} $t]
        line $passes $f "magic_pex.tcl arguments" [expr {$passes ? "DIR CELL OUT \$mode \$cthresh" : "(not \$mode \$cthresh)"}] "extraction mode, cthresh_fF"
    }
    set f [file join $dir pex magic_pex.tcl]
    if {[file exists $f]} {
        set t [slurp $f]
        if {![regexp -line {^\s*ext2spice cthresh (\S+)} $t -> ct]} { set ct "(none)" }
        set ok [expr {$ct eq {$cthresh} && [regexp {lassign [^\n]* mode cthresh\M} $t] || [same $ct [dict get $ext cthresh_fF]]}]
        line $ok $f "ext2spice cthresh" [expr {$ct eq {$cthresh} ? "\$cthresh (pex/run.tcl's argument)" : $ct}] "extraction cthresh_fF [dict get $ext cthresh_fF]"
        set cp [regexp -line {^\s*extract do coupling} $t]
        line [expr {$cp == ([dict get $ext coupling] ? 1 : 0)}] $f "extract do coupling" [expr {$cp ? 1 : 0}] "extraction coupling [dict get $ext coupling]"
    }
}

proc consistency::main {argv} {
    variable dir; variable C; variable pass; variable fail
    set dir [file dirname $::here]
    foreach {k v} $argv {
        if {$k ne "-root" || $v eq ""} { puts stderr "usage: tclsh scripts/spec_consistency.tcl ?-root DIR?"; return 2 }
        set dir $v
    }
    set dir [file normalize $dir]
    set spec [file join $dir spec spec.tcl]
    if {[catch {spec_check::conditions $spec} C] || [catch {spec_check::load_spec $spec} m]} {
        puts stderr "spec_consistency: [expr {[info exists m] ? $m : $C}]"; return 2
    }
    foreach f [lsort [glob -nocomplain -directory [file join $dir cace] *.yaml]] { check_yaml $f }
    set cifiles [check_makefile]
    check_values
    # corner label literals
    set files [list [file join $dir Makefile]]
    foreach {d pat} {scripts *.tcl xschem/tb *.tcl sizing/proto *.tcl pex *.tcl cace *.yaml} {
        lappend files {*}[lsort [glob -nocomplain -directory [file join $dir $d] $pat]]
    }
    set named {scripts/pex_sim.tcl sizing/proto/ci.tcl}
    foreach f $files {
        if {![file exists $f]} continue
        set r [rel $f]
        set t [slurp $f]
        if {[string match scripts/ci_*.tcl $r] || $r in $named || $r in $cifiles} {
            set kind ci
        } elseif {[file extension $f] eq ".yaml" || [regexp {spec_check::grid|spec_cond\.tcl grid} $t]} {
            set kind full
        } else { set kind paired }
        check_labels $f $kind
    }
    puts "consistency: $pass passed, $fail failed"
    return [expr {$fail > 0}]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [consistency::main $::argv]
}

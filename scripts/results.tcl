# Results files: one per bench x netlist x corner, DIR/<bench>.<netlist>.<corner>.res.
# Format: docs/results-format.md. Source this file; it needs no packages.
# Errors carry -errorcode {RESULTS MALFORMED} so callers can tell a bad file
# from a missing one (a missing file is a plain open error, code POSIX ...).

namespace eval results { variable dir [file dirname [file normalize [info script]]] }

# Finite number check: string is double accepts Inf/NaN, which no figure may be.
proc results::finite {v} {
    expr {[string is double -strict $v] && ![catch {expr {abs($v) < Inf}} ok] && $ok}
}

# Figures that cannot be negative (droop, NL, current, time...): spec/spec.tcl conditions'
# nonnegative globs; a negative one is malformed, not a pass
proc results::nonneg {name} {
    variable nonneg_pats
    if {![info exists nonneg_pats]} {
        if {![namespace exists ::spec_check]} { source [file join $::results::dir spec_check.tcl] }
        set nonneg_pats [dict get [spec_check::conditions [file join [file dirname $::results::dir] spec spec.tcl]] nonnegative]
    }
    foreach p $nonneg_pats { if {[string match $p $name]} { return 1 } }
    return 0
}

proc results::path {dir bench netlist corner} {
    file join $dir $bench.$netlist.$corner.res
}

# Split a file name into {bench netlist corner}; bench and netlist hold no
# dots, the corner (mos_tt.cap_typ.27) may.
proc results::name_parts {path} {
    if {![regexp {^([^.]+)\.([^.]+)\.(.+)\.res$} [file tail $path] -> b n c]} {
        return -code error -errorcode {RESULTS MALFORMED} \
            "$path: file name is not <bench>.<netlist>.<corner>.res"
    }
    list $b $n $c
}

proc results::Bad {path line msg} {
    return -level 2 -code error -errorcode {RESULTS MALFORMED} "$path:$line: $msg"
}

# Read a results file; return a dict figure -> value.
proc results::read {path} {
    lassign [name_parts $path] want(bench) want(netlist) want(corner)
    set f [open $path r]
    set lines [split [::read -nonewline $f] \n]
    close $f
    set figs [dict create]
    set n 0
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^figure\s+(\S+)\s+(\S+)$} $line -> name value]} {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
                Bad $path $n "figure name '$name' is not an identifier"
            }
            if {![finite $value]} {Bad $path $n "figure value '$value' is not a number"}
            if {$value < 0 && [nonneg $name]} {Bad $path $n "figure $name = $value is negative: physically impossible"}
            if {[dict exists $figs $name]} {Bad $path $n "duplicate figure '$name'"}
            dict set figs $name $value
        } elseif {[regexp {^(bench|netlist|corner)\s+(\S+)$} $line -> key value]} {
            if {[info exists got($key)]} {Bad $path $n "duplicate '$key' header"}
            if {$value ne $want($key)} {
                Bad $path $n "$key '$value' disagrees with file name ('$want($key)')"
            }
            set got($key) $value
        } else {
            Bad $path $n "unrecognised line '[string range $line 0 40]'"
        }
    }
    foreach key {bench netlist corner} {
        if {![info exists got($key)]} {Bad $path $n "missing '$key' header"}
    }
    return $figs
}

# Write a results file (used by benches). Validates first so a bench cannot
# produce a file the checker would reject.
proc results::write {path bench netlist corner figdict} {
    if {[name_parts $path] ne [list $bench $netlist $corner]} {
        return -code error "$path: file name does not match $bench.$netlist.$corner.res"
    }
    set out "# written by results::write [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%S]\n"
    append out "bench $bench\nnetlist $netlist\ncorner $corner\n"
    dict for {name value} $figdict {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name] || ![finite $value] || ($value < 0 && [nonneg $name])} {
            return -code error "$path: bad figure '$name' = '$value'"
        }
        append out "figure $name $value\n"
    }
    file mkdir [file dirname $path]
    # Write then rename, so a reader never sees a half-written file.
    set f [open $path.tmp w]
    puts -nonewline $f $out
    close $f
    file rename -force $path.tmp $path
}

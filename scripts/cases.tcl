# Search-pattern cases (tests/cases/*.case): strict reader and validator.
# Format: docs/cases-format.md. Limits come from spec/spec.tcl.
#   cases::read FILE        -> dict (errors name FILE:LINE, nothing is clipped)
#   cases::list DIR ?-ci?   -> sorted case paths (with -ci: only ci 1, all validated)
#   cases::limits ?SPEC?    -> dict lo_mV hi_mV margin_mV
# The namespace defines its own list and read: use ::list / ::read inside.
# Operands live on a 1 mV grid, so all arithmetic is in integer mV: the
# margin in a near tie is exact, never a float comparison.

source [file join [file dirname [file normalize [info script]]] spec_check.tcl]

namespace eval cases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Array geometry (not a spec limit): 8 words x 4 elements.
    variable nwords 8
    variable nelems 4
    variable kinds {exact near20 near25 near20all extreme random allequal}
    variable fields {format name kind ci note mask search word winner l1}
    variable required {format name kind ci mask search word winner l1}
    # near25 is a grid step set above the margin; the only number not in the spec.
    variable above_mV 5
    variable limits_cache {}
}

proc cases::limits {{spec ""}} {
    variable root
    variable limits_cache
    if {$spec eq ""} {set spec [file join $root spec spec.tcl]}
    if {[dict exists $limits_cache $spec]} {return [dict get $limits_cache $spec]}
    set got {}
    foreach row [spec_check::load_spec $spec] {
        foreach c [dict get $row checks] {
            lassign $c fig op lim
            dict set got $fig $lim
        }
    }
    set out {}
    foreach {key fig} {lo_mV range_lo hi_mV range_hi margin_mV wta_margin_mV} {
        if {![dict exists $got $fig]} {error "$spec: no check on '$fig' (needed for the case limits)"}
        set v [dict get $got $fig]
        set mv [expr {$fig eq "wta_margin_mV" ? $v : $v * 1000.0}]
        if {abs($mv - round($mv)) > 1e-6} {error "$spec: '$fig' = $v is not on the 1 mV grid"}
        dict set out $key [expr {int(round($mv))}]
    }
    dict set limits_cache $spec $out
    return $out
}

proc cases::fmt {mv} {format %.3f [expr {$mv / 1000.0}]}

# Error with file:line; -level 2 so the caller's frame is unwound too.
proc cases::Bad {file line msg} {
    return -level 2 -code error -errorcode {CASES MALFORMED} "$file:$line: $msg"
}

# A decimal volt value on the 1 mV grid -> integer mV, or an error string.
# Returns {ok mV} or {err message}.
proc cases::ParseMv {s what} {
    if {![regexp {^([+-]?)([0-9]+)(?:\.([0-9]*))?$} $s -> sign int frac]} {
        return [::list err "$what '$s' is not a number (decimal volts, e.g. 0.750)"]
    }
    set frac [string trimright $frac 0]
    if {[string length $frac] > 3} {
        return [::list err "$what '$s' is not on the 1 mV grid"]
    }
    set frac [string range "${frac}000" 0 2]
    set mv [expr {[scan $int %d] * 1000 + [scan $frac %d]}]
    if {$sign eq "-"} {set mv [expr {-$mv}]}
    return [::list ok $mv]
}

proc cases::Operand {file line s lim} {
    lassign [ParseMv $s operand] st mv
    if {$st ne "ok"} {Bad $file $line $mv}
    set lo [dict get $lim lo_mV]
    set hi [dict get $lim hi_mV]
    if {$mv < $lo || $mv > $hi} {
        Bad $file $line "operand $s outside [fmt $lo]..[fmt $hi] V"
    }
    return $mv
}

proc cases::Vector {file line vals n lim what} {
    if {[llength $vals] != $n} {
        Bad $file $line "$what has [llength $vals] values, expected $n"
    }
    set out {}
    foreach v $vals {lappend out [Operand $file $line $v $lim]}
    return $out
}

proc cases::L1 {a b} {
    set d 0
    foreach x $a y $b {incr d [expr {abs($x - $y)}]}
    return $d
}

# Read and validate one case file. Returned dict: format name kind ci note
# mask search words winner l1 (all volts as printed) plus derived
# search_mV words_mV l1_mV accept (word indices a search may return) gap_mV.
proc cases::read {file {spec ""}} {
    variable nwords
    variable nelems
    variable kinds
    variable fields
    variable required
    variable above_mV
    set lim [limits $spec]
    if {[catch {open $file r} fh]} {error "$file: cannot open: $fh"}
    set text [::read $fh]
    close $fh
    set lines [split [string trimright $text \n] \n]
    set at {}
    set c {}
    set words {}
    set n 0
    foreach raw $lines {
        incr n
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![string is list $line]} {Bad $file $n "not a list of words (stray brace or quote?)"}
        set key [lindex $line 0]
        set vals [lrange $line 1 end]
        if {$key ni $fields} {Bad $file $n "unknown field '$key'"}
        if {$key eq "word"} {
            set idx [lindex $vals 0]
            if {![regexp {^[0-9]+$} $idx] || $idx >= $nwords} {
                Bad $file $n "word index '$idx' is not 0..[expr {$nwords - 1}]"
            }
            set idx [scan $idx %d]
            if {[dict exists $words $idx]} {
                Bad $file $n "duplicate field 'word $idx' (first on line [dict get $at word$idx])"
            }
            if {$idx != [dict size $words]} {Bad $file $n "word $idx out of order (expected word [dict size $words])"}
            dict set words $idx [Vector $file $n [lrange $vals 1 end] $nelems $lim "word $idx"]
            dict set at word$idx $n
            dict set at word $n
            continue
        }
        if {[dict exists $at $key]} {
            Bad $file $n "duplicate field '$key' (first on line [dict get $at $key])"
        }
        dict set at $key $n
        switch -- $key {
            note    {dict set c note [join $vals]}
            search  {dict set c search_mV [Vector $file $n $vals $nelems $lim search]}
            l1 {
                if {[llength $vals] != $nwords} {
                    Bad $file $n "l1 has [llength $vals] values, expected $nwords"
                }
                set l {}
                foreach v $vals {
                    lassign [ParseMv $v "l1 value"] st mv
                    if {$st ne "ok"} {Bad $file $n $mv}
                    if {$mv < 0} {Bad $file $n "l1 value $v is negative"}
                    lappend l $mv
                }
                dict set c l1_mV $l
            }
            default {
                if {[llength $vals] != 1} {Bad $file $n "field '$key' takes one value, got [llength $vals]"}
                dict set c $key [lindex $vals 0]
            }
        }
    }
    set end [expr {max($n, 1)}]
    foreach k $required {
        if {![dict exists $at $k]} {Bad $file $end "missing field '$k' (end of file)"}
    }
    if {[dict size $words] != $nwords} {
        Bad $file [dict get $at word] "[dict size $words] words, expected $nwords (word 0..[expr {$nwords - 1}])"
    }
    if {[dict get $c format] ne "1"} {Bad $file [dict get $at format] "format '[dict get $c format]' is not 1"}
    set name [dict get $c name]
    if {$name ne [file rootname [file tail $file]]} {
        Bad $file [dict get $at name] "name '$name' differs from the file name"
    }
    if {[dict get $c kind] ni $kinds} {
        Bad $file [dict get $at kind] "kind '[dict get $c kind]' is not one of: $kinds"
    }
    if {[dict get $c ci] ni {0 1}} {Bad $file [dict get $at ci] "ci '[dict get $c ci]' is not 0 or 1"}
    # Reserved for phase 2 (per-element don't-care); today only "none".
    if {[dict get $c mask] ne "none"} {
        Bad $file [dict get $at mask] "mask '[dict get $c mask]': masking is phase 2, only 'none' is accepted"
    }
    if {![dict exists $c note]} {dict set c note ""}

    # Expected values must agree with the vectors.
    set s [dict get $c search_mV]
    set wl {}
    for {set i 0} {$i < $nwords} {incr i} {lappend wl [dict get $words $i]}
    set l1 {}
    foreach w $wl {lappend l1 [L1 $w $s]}
    set ln [dict get $at l1]
    set i -1
    foreach want [dict get $c l1_mV] got $l1 {
        incr i
        if {$want != $got} {
            Bad $file $ln "l1 of word $i is [fmt $want] V, the vectors give [fmt $got] V"
        }
    }
    set sorted [lsort -integer $l1]
    set min [lindex $sorted 0]
    set accept [lsearch -all -exact $l1 $min]
    set gap [expr {[llength $accept] > 1 ? 0 : [lindex $sorted 1] - $min}]
    set win [dict get $c winner]
    set wn [dict get $at winner]
    set margin [dict get $lim margin_mV]
    if {$win eq "tie"} {
        if {[llength $accept] < 2} {
            Bad $file $wn "winner 'tie' but word [lindex $accept 0] is the unique nearest (gap [fmt $gap] V)"
        }
    } else {
        if {![regexp {^[0-9]+$} $win] || $win >= $nwords} {
            Bad $file $wn "winner '$win' is not a word index 0..[expr {$nwords - 1}] or 'tie'"
        }
        set win [scan $win %d]
        if {[llength $accept] > 1} {Bad $file $wn "winner $win but words $accept tie at the minimum L1"}
        if {$win != [lindex $accept 0]} {
            Bad $file $wn "winner $win but word [lindex $accept 0] has the smallest L1 ([fmt $min] V)"
        }
        # Below the margin the array owes no particular answer.
        if {$gap < $margin} {
            Bad $file $wn "runner-up exceeds the winner by [fmt $gap] V, under the [fmt $margin] V margin"
        }
    }
    # Each kind must be what it claims.
    set kn [dict get $at kind]
    set losers [lreplace $l1 [lindex $accept 0] [lindex $accept 0]]
    switch -- [dict get $c kind] {
        exact {
            if {$min != 0} {Bad $file $kn "kind exact but no word equals the search vector"}
        }
        near20 {
            if {$gap != $margin} {Bad $file $kn "kind near20 but the gap is [fmt $gap] V, not [fmt $margin] V"}
        }
        near25 {
            if {$gap != $margin + $above_mV} {
                Bad $file $kn "kind near25 but the gap is [fmt $gap] V, not [fmt [expr {$margin + $above_mV}]] V"
            }
        }
        near20all {
            foreach d $losers {
                if {$d != $min + $margin} {Bad $file $kn "kind near20all but a loser's L1 is [fmt $d] V, not winner + [fmt $margin] V"}
            }
        }
        extreme {
            set all [concat $s {*}$wl]
            if {[dict get $lim lo_mV] ni $all || [dict get $lim hi_mV] ni $all} {
                Bad $file $kn "kind extreme but the operands do not reach both range ends"
            }
        }
        allequal {
            if {[llength [lsort -unique $wl]] != 1} {Bad $file $kn "kind allequal but the words differ"}
        }
    }
    set volts {}
    foreach w $wl {set r {}; foreach x $w {lappend r [fmt $x]}; lappend volts $r}
    set sv {}
    foreach x $s {lappend sv [fmt $x]}
    set lv {}
    foreach x $l1 {lappend lv [fmt $x]}
    dict set c search $sv
    dict set c words $volts
    dict set c words_mV $wl
    dict set c l1 $lv
    dict set c winner $win
    dict set c accept $accept
    dict set c gap_mV $gap
    dict set c file $file
    return $c
}

proc cases::list {dir args} {
    set ci 0
    foreach a $args {
        if {$a eq "-ci"} {set ci 1} else {error "cases::list: unknown option '$a' (expected -ci)"}
    }
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *.case]] {
        if {$ci} {
            if {[dict get [read $f] ci]} {lappend out $f}
        } else {
            lappend out $f
        }
    }
    return $out
}

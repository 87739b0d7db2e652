# Search patterns for the 8x4 array -> tests/cases/*.case (docs/cases-format.md).
# Usage: tclsh scripts/gen_patterns.tcl ?-out tests/cases? ?-seed N?
# Deterministic for a seed: own Park-Miller generator, not Tcl's rand, so
# the output cannot change with the interpreter or other callers of srand.
# Works in integer mV so near-tie margins are exact on the 1 mV grid.
# Range and margin come from spec/spec.tcl; every written file is re-read
# through cases::read, so the generator cannot emit a case the reader rejects.

source [file join [file dirname [file normalize [info script]]] cases.tcl]

namespace eval gen {
    variable seed 1
}

proc gen::rnd {} {
    variable seed
    set seed [expr {($seed * 16807) % 2147483647}]
    return $seed
}
proc gen::randint {lo hi} {expr {$lo + [rnd] % ($hi - $lo + 1)}}
proc gen::shuffle {l} {
    for {set i [expr {[llength $l] - 1}]} {$i > 0} {incr i -1} {
        set j [randint 0 $i]
        set t [lindex $l $i]
        lset l $i [lindex $l $j]
        lset l $j $t
    }
    return $l
}

# Per-element windows {lo hi}; default the whole operand range.
proc gen::windows {s {win {}}} {
    variable L
    set out {}
    foreach x $s {lappend out [expr {$win eq "" ? [list [dict get $L lo_mV] [dict get $L hi_mV]] : $win}]}
    return $out
}
proc gen::reach {s wins} {
    set r 0
    foreach x $s w $wins {
        lassign $w lo hi
        incr r [expr {max($hi - $x, $x - $lo)}]
    }
    return $r
}

# A random word at L1 distance exactly d from s, each element inside its window.
proc gen::word_at {s d wins} {
    if {$d > [reach $s $wins]} {error "gen: L1 $d mV unreachable from {$s}"}
    set n [llength $s]
    set caps {}
    foreach x $s w $wins {lassign $w lo hi; lappend caps [expr {max($hi - $x, $x - $lo)}]}
    set w [lrepeat $n 0]
    set left $d
    set order [shuffle [lsearch -all [lrepeat $n x] x]]
    foreach k $order {
        set later 0
        foreach j [lrange $order [expr {[lsearch $order $k] + 1}] end] {incr later [lindex $caps $j]}
        set amt [randint [expr {max(0, $left - $later)}] [expr {min([lindex $caps $k], $left)}]]
        incr left -$amt
        lassign [lindex $wins $k] lo hi
        set x [lindex $s $k]
        set up [expr {$x + $amt <= $hi}]
        set dn [expr {$x - $amt >= $lo}]
        set sign [expr {$up && $dn ? ([rnd] % 2 ? 1 : -1) : $up ? 1 : -1}]
        lset w $k [expr {$x + $sign * $amt}]
    }
    return $w
}

proc gen::rand_vec {{wins {}}} {
    variable L
    set v {}
    for {set i 0} {$i < $cases::nelems} {incr i} {
        lassign [expr {$wins eq "" ? [list [dict get $L lo_mV] [dict get $L hi_mV]] : [lindex $wins $i]}] lo hi
        lappend v [randint $lo $hi]
    }
    return $v
}

# Place the winner at index w, the losers (shuffled) in the other slots.
proc gen::place {w winner losers} {
    set losers [shuffle $losers]
    set out {}
    for {set i 0} {$i < $cases::nwords} {incr i} {
        if {$i == $w} {lappend out $winner} else {lappend out [lindex $losers 0]; set losers [lrange $losers 1 end]}
    }
    return $out
}

# Losers: the first at exactly d1 (if given), the rest random in [dmin, reach].
proc gen::losers {s d1 dmin {wins {}}} {
    if {$wins eq ""} {set wins [windows $s]}
    set out {}
    if {$d1 ne ""} {lappend out [word_at $s $d1 $wins]}
    while {[llength $out] < $cases::nwords - 1} {
        lappend out [word_at $s [randint $dmin [reach $s $wins]] $wins]
    }
    return $out
}

proc gen::write {dir name kind ci note search words winner} {
    variable seed0
    set l1 {}
    foreach w $words {lappend l1 [cases::L1 $w $search]}
    set f [file join $dir $name.case]
    set fh [open $f w]
    puts $fh "# Kenmatch search pattern (docs/cases-format.md)."
    puts $fh "# Written by scripts/gen_patterns.tcl -seed $seed0; regenerate with make patterns, do not edit."
    puts $fh "format 1"
    puts $fh "name $name"
    puts $fh "kind $kind"
    puts $fh "ci $ci"
    puts $fh "note $note"
    puts $fh "mask none"
    puts $fh "search [join [lmap x $search {cases::fmt $x}]]"
    set i 0
    foreach w $words {puts $fh "word $i [join [lmap x $w {cases::fmt $x}]]"; incr i}
    puts $fh "winner $winner"
    puts $fh "l1 [join [lmap x $l1 {cases::fmt $x}]]"
    close $fh
    cases::read $f
    return $f
}

proc gen::main {argv} {
    variable L
    variable seed
    variable seed0
    set out [file join $cases::root tests cases]
    set seed 1
    foreach {k v} $argv {
        switch -- $k {
            -out {set out $v}
            -seed {
                if {![regexp {^[0-9]+$} $v] || $v < 1 || $v >= 2147483647} {error "gen_patterns: -seed must be 1..2147483646"}
                set seed $v
            }
            default {error "usage: tclsh scripts/gen_patterns.tcl ?-out DIR? ?-seed N?"}
        }
    }
    if {[llength $argv] % 2} {error "usage: tclsh scripts/gen_patterns.tcl ?-out DIR? ?-seed N?"}
    set seed0 $seed
    set L [cases::limits]
    set lo [dict get $L lo_mV]
    set hi [dict get $L hi_mV]
    set m [dict get $L margin_mV]
    set m25 [expr {$m + $cases::above_mV}]
    set span [expr {$hi - $lo}]
    file mkdir $out
    # Stale cases from an older generator must not linger.
    foreach f [glob -nocomplain -directory $out *.case] {file delete $f}
    set files {}

    # exact: one word equals the search; exact_01 also has a runner-up at the margin.
    for {set i 1} {$i <= 6} {incr i} {
        set s [rand_vec]
        set w [expr {($i * 3) % 8}]
        set ls [losers $s [expr {$i == 1 ? $m : ""}] $m]
        set note [expr {$i == 1 ? "word $w equals the search; runner-up at the margin" : "word $w equals the search"}]
        lappend files [write $out [format exact_%02d $i] exact [expr {$i == 1}] $note $s [place $w $s $ls] $w]
    }
    # Winner slots are chosen so the ci subset drives most encoder addresses.
    # Near ties; winner L1 spread over 0..span (the spec's 0..1.2 V).
    foreach {kind n gap} [list near20 8 $m near25 6 $m25] {
        for {set i 1} {$i <= $n} {incr i} {
            set s [rand_vec]
            set d [expr {($i - 1) * $span / ($n - 1)}]
            set w [expr {($i + ($kind eq "near20" ? 4 : 1)) % 8}]
            set win [word_at $s $d [windows $s]]
            set ls [losers $s [expr {$d + $gap}] [expr {$d + $gap + 1}]]
            set ci [expr {$i == 1 || ($kind eq "near20" && $i == $n)}]
            lappend files [write $out [format ${kind}_%02d $i] $kind $ci \
                "winner word $w at L1 [cases::fmt $d] V, runner-up [cases::fmt $gap] V above" $s [place $w $win $ls] $w]
        }
    }
    # near20all: all seven losers exactly at the margin (the spec's worst near tie).
    for {set i 1} {$i <= 6} {incr i} {
        set s [rand_vec]
        set d [expr {($i - 1) * $span / 5}]
        set w [expr {($i + 4) % 8}]
        set wins [windows $s]
        set win [word_at $s $d $wins]
        set ls {}
        while {[llength $ls] < 7} {
            set c [word_at $s [expr {$d + $m}] $wins]
            if {$c ni $ls && $c ne $win} {lappend ls $c}
        }
        lappend files [write $out [format near20all_%02d $i] near20all [expr {$i == 3}] \
            "winner word $w at L1 [cases::fmt $d] V, all seven losers [cases::fmt $m] V above" $s [place $w $win $ls] $w]
    }
    # extreme: operands at the range ends.
    set corners {}
    for {set b 0} {$b < 16} {incr b} {
        set v {}
        foreach k {0 1 2 3} {lappend v [expr {($b >> $k) & 1 ? $hi : $lo}]}
        lappend corners $v
    }
    set near_lo [list $lo [expr {$lo + 5 * $m}]]
    set near_hi [list [expr {$hi - 5 * $m}] $hi]
    set i 0
    foreach {s wd note} [list \
        [lrepeat 4 $lo] 0    "search all at the low end, words on range corners" \
        [lrepeat 4 $hi] 0    "search all at the high end, words on range corners" \
        [list $lo $hi $lo $hi] $span "alternating ends, winner at L1 = the full span" \
    ] {
        incr i
        set w [expr {($i * 5 + 4) % 8}]
        set win [word_at $s $wd [lrepeat 4 [list $lo $hi]]]
        set pool {}
        foreach c $corners {if {$c ne $win && [cases::L1 $c $s] >= $wd + $m} {lappend pool $c}}
        set ls [lrange [shuffle $pool] 0 6]
        lappend files [write $out [format extreme_%02d $i] extreme 0 $note $s [place $w $win $ls] $w]
    }
    # Near ties hugging the rails (within 5 x margin of an end), far losers on the other end.
    foreach {s winsname gap note} [list \
        [lrepeat 4 $lo] lo $m "near tie at the low end: runner-up at the margin, operands within 0.1 V of 0.3 V" \
        [lrepeat 4 $hi] hi $m25 "near tie at the high end: runner-up 25 mV above, operands within 0.1 V of 1.5 V" \
        [list $lo $hi $hi $lo] mix $m "mixed ends: all seven losers at the margin" \
    ] {
        incr i
        set w [expr {($i * 5 + 4) % 8}]
        set wins {}
        foreach x $s {lappend wins [expr {$x == $lo ? $near_lo : $near_hi}]}
        set d [expr {$m / 2}]
        set win [word_at $s $d $wins]
        if {$winsname eq "mix"} {
            set ls {}
            while {[llength $ls] < 7} {
                set c [word_at $s [expr {$d + $m}] $wins]
                if {$c ni $ls && $c ne $win} {lappend ls $c}
            }
        } else {
            set ls [list [word_at $s [expr {$d + $gap}] $wins]]
            foreach c $corners {if {[llength $ls] < 7 && [cases::L1 $c $s] >= $d + $gap + $m} {lappend ls $c}}
        }
        lappend files [write $out [format extreme_%02d $i] extreme [expr {$i == 4}] $note $s [place $w $win $ls] $w]
    }
    # random: every operand uniform over the range; redraw until the
    # winner is unique by at least the margin (below it the array owes no answer).
    for {set i 1} {$i <= 8} {incr i} {
        while 1 {
            set s [rand_vec]
            set ws {}
            for {set k 0} {$k < 8} {incr k} {lappend ws [rand_vec]}
            set l1 [lmap x $ws {cases::L1 $x $s}]
            set sl [lsort -integer $l1]
            if {[lindex $sl 1] - [lindex $sl 0] >= $m} break
        }
        set w [lsearch $l1 [lindex $sl 0]]
        lappend files [write $out [format random_%02d $i] random [expr {$i == 1}] \
            "uniform random, winner word $w by [cases::fmt [expr {[lindex $sl 1] - [lindex $sl 0]}]] V" $s $ws $w]
    }
    # allequal: eight identical words, no unique winner: expected "tie", any word is right.
    set i 0
    foreach {what} {equal random ends} {
        incr i
        set v [rand_vec]
        switch $what {
            equal  {set s $v; set note "all words equal the search (all L1 = 0)"}
            random {set s [rand_vec]; set note "all words identical, random search"}
            ends   {set v [lrepeat 4 $hi]; set s [lrepeat 4 $lo]; set note "all words at the high end, search at the low end (largest L1)"}
        }
        lappend files [write $out [format allequal_%02d $i] allequal [expr {$i == 1}] $note $s [lrepeat 8 $v] tie]
    }
    return $files
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {gen::main $::argv} files]} {
        puts stderr $files
        exit 2
    }
    set byk {}
    set ci {}
    foreach f $files {
        set c [cases::read $f]
        dict incr byk [dict get $c kind]
        if {[dict get $c ci]} {lappend ci [dict get $c name]}
    }
    puts "gen_patterns: [llength $files] cases in [file dirname [lindex $files 0]]: [join [lmap {k n} $byk {string cat $k " " $n}] {, }]"
    puts "gen_patterns: ci subset ([llength $ci]): $ci"
}

# Unit tests for scripts/gen_patterns.tcl and scripts/cases.tcl.
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts cases.tcl]
set gen [file join $root scripts gen_patterns.tcl]
set committed [file join $root tests cases]
# Scratch under the system temp dir: planted files never go into tests/cases.
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cases_test.[pid]]
file delete -force $tmp
file mkdir $tmp

proc slurp {f} {set h [open $f]; set t [read $h]; close $h; return $t}
proc spit {f t} {set h [open $f w]; puts -nonewline $h $t; close $h; return $f}
proc gen {dir args} {
    exec [info nameofexecutable] $::gen -out $dir {*}$args
    return $dir
}
# Text of every case in dir, by file name.
proc snapshot {dir} {
    set d {}
    foreach f [lsort [glob -nocomplain -directory $dir *.case]] {dict set d [file tail $f] [slurp $f]}
    return $d
}
set good [file join $committed near20_01.case]
set goodtext [slurp $good]
# Plant a copy of near20_01 with one edit under the same name (name must match file).
proc plant {sub from to} {
    file mkdir $::tmp/$sub
    set t $::goodtext
    if {$from ne ""} {
        set i [string first $from $t]
        if {$i < 0} {error "plant: '$from' not in the good case"}
        set t [string replace $t $i [expr {$i + [string length $from] - 1}] $to]
    }
    spit $::tmp/$sub/near20_01.case $t
}
# Line number of the first line starting with prefix in the good case.
proc lineof {prefix} {
    set n 0
    foreach l [split $::goodtext \n] {incr n; if {[string match "$prefix*" $l]} {return $n}}
    error "no line $prefix"
}
proc rejects {f} {
    if {![catch {cases::read $f} msg]} {return "accepted"}
    return [string map [list $::tmp/ {}] $msg]
}
set L [cases::limits]

test limits-1 {range and margin come from spec/spec.tcl} -body {
    list [dict get $L lo_mV] [dict get $L hi_mV] [dict get $L margin_mV]
} -result {300 1500 20}

test gen-1 {the generator is deterministic and tests/cases is current} -body {
    set a [snapshot [gen $tmp/ga]]
    set b [snapshot [gen $tmp/gb -seed 1]]
    list [expr {$a eq $b}] [expr {$a eq [snapshot $committed]}] [dict size $a]
} -result {1 1 43}

test gen-2 {another seed gives other vectors, same names} -body {
    set a [snapshot $tmp/ga]
    set c [snapshot [gen $tmp/gc -seed 7]]
    list [expr {[dict keys $a] eq [dict keys $c]}] [expr {$a ne $c}]
} -result {1 1}

test gen-3 {the generator removes stale cases from its output dir} -body {
    spit $tmp/ga/old.case "junk"
    gen $tmp/ga
    file exists $tmp/ga/old.case
} -result 0

test gen-4 {every generated case validates; kinds, ci subset and winners covered} -body {
    set kinds {}
    set cik {}
    set wins {}
    foreach f [cases::list $committed] {
        set c [cases::read $f]
        dict incr kinds [dict get $c kind]
        if {[dict get $c ci]} {dict incr cik [dict get $c kind]}
        lappend wins [dict get $c winner]
    }
    list [lsort -stride 2 $kinds] [lsort [dict keys $cik]] [llength [cases::list $committed -ci]] \
        [lsort -unique $wins]
} -result {{allequal 3 exact 6 extreme 6 near20 8 near20all 6 near25 6 random 8} {allequal exact extreme near20 near20all near25 random} 8 {0 1 2 3 4 5 6 7 tie}}

test gen-5 {near ties are exact on the grid; operands on range ends} -body {
    set out {}
    foreach n {near20_03 near25_02 near20all_04} {
        set c [cases::read $committed/$n.case]
        set l [lsort -integer [dict get $c l1_mV]]
        lappend out [expr {[lindex $l 1] - [lindex $l 0]}]
    }
    set c [cases::read $committed/extreme_01.case]
    lappend out [dict get $c search]
} -result {20 25 20 {0.300 0.300 0.300 0.300}}

test read-1 {tie: any nearest word is accepted} -body {
    set c [cases::read $committed/allequal_02.case]
    list [dict get $c winner] [dict get $c accept]
} -result {tie {0 1 2 3 4 5 6 7}}

test read-2 {the reader accepts the unmodified copy} -body {
    dict get [cases::read [plant ok "" ""]] name
} -result near20_01

# One planted file per malformation; each must name file and line.
set s [lineof search]
set w3 [lineof "word 3"]
set sv [lindex [split [lindex [split $goodtext \n] [expr {$s - 1}]]] 1]
set w3v [lrange [lindex [split $goodtext \n] [expr {$w3 - 1}]] 2 end]
test bad-range {operand above the range: named, not clipped} -body {
    rejects [plant range "search $sv" "search 1.620"]
} -result "range/near20_01.case:$s: operand 1.620 outside 0.300..1.500 V"

test bad-range-lo {operand below the range} -body {
    rejects [plant rangelo "search $sv" "search 0.299"]
} -result "rangelo/near20_01.case:$s: operand 0.299 outside 0.300..1.500 V"

test bad-missing {missing field} -body {
    rejects [plant missing "mask none\n" ""]
} -match regexp -result {^missing/near20_01\.case:\d+: missing field 'mask' \(end of file\)$}

test bad-number {non-number operand} -body {
    rejects [plant number "word 3 [lindex $w3v 0]" "word 3 1.2x"]
} -result "number/near20_01.case:$w3: operand '1.2x' is not a number (decimal volts, e.g. 0.750)"

test bad-grid {operand off the 1 mV grid} -body {
    rejects [plant grid "word 3 [lindex $w3v 0]" "word 3 [lindex $w3v 0]5"]
} -match glob -result "grid/near20_01.case:$w3: operand '*' is not on the 1 mV grid"

test bad-length {word with three values} -body {
    rejects [plant length "word 3 [join $w3v]" "word 3 [join [lrange $w3v 0 2]]"]
} -result "length/near20_01.case:$w3: word 3 has 3 values, expected 4"

test bad-search-length {search with five values} -body {
    rejects [plant slength "search $sv" "search $sv 0.500"]
} -result "slength/near20_01.case:$s: search has 5 values, expected 4"

test bad-winner {wrong expected winner} -body {
    rejects [plant winner "winner 5" "winner 2"]
} -result "winner/near20_01.case:[lineof winner]: winner 2 but word 5 has the smallest L1 (0.000 V)"

test bad-winner-tie {tie claimed where one word wins} -body {
    rejects [plant tie "winner 5" "winner tie"]
} -match glob -result "tie/near20_01.case:[lineof winner]: winner 'tie' but word 5 is the unique nearest*"

test bad-l1 {wrong expected L1} -body {
    set l [lindex [split $goodtext \n] [expr {[lineof l1] - 1}]]
    rejects [plant l1 $l [string replace $l 3 7 "9.999"]]
} -match glob -result "l1/near20_01.case:[lineof l1]: l1 of word 0 is 9.999 V, the vectors give * V"

test bad-dup {duplicate field} -body {
    rejects [plant dup "kind near20\n" "kind near20\nkind near20\n"]
} -result "dup/near20_01.case:[expr {[lineof kind] + 1}]: duplicate field 'kind' (first on line [lineof kind])"

test bad-dup-word {duplicate word} -body {
    rejects [plant dupw "word 3 " "word 2 "]
} -match glob -result "dupw/near20_01.case:$w3: duplicate field 'word 2'*"

test bad-kind {gap not what the kind claims} -body {
    rejects [plant kind "kind near20" "kind near25"]
} -result "kind/near20_01.case:[lineof kind]: kind near25 but the gap is 0.020 V, not 0.025 V"

test bad-mask {mask is reserved for phase 2} -body {
    rejects [plant mask "mask none" "mask 0000"]
} -result "mask/near20_01.case:[lineof mask]: mask '0000': masking is phase 2, only 'none' is accepted"

test bad-unknown {unknown field} -body {
    rejects [plant unk "mask none" "mask none\nmargin 20"]
} -result "unk/near20_01.case:[expr {[lineof mask] + 1}]: unknown field 'margin'"

test list-ci {cases::list -ci validates while it filters} -body {
    file mkdir $tmp/lst
    file copy $good $tmp/lst/
    spit $tmp/lst/bad.case "format 1\n"
    list [catch {cases::list $tmp/lst -ci} m] [string match "*bad.case:1: missing field*" $m] \
        [llength [cases::list $tmp/lst]]
} -result {1 1 2}

file delete -force $tmp
cleanupTests

# Compares two generated "set arr(key) value" data files within a relative
# tolerance: proves a committed file is what the generator measures now.
lassign $argv ref new tol
proc load {f} {
    set d {}
    set ch [open $f]; set n 0
    while {[gets $ch line] >= 0} {
        incr n
        if {[regexp {^\s*set\s+\w+\((\S*)\)\s+(\S+)} $line -> k v]} { dict set d $k $v }
    }
    close $ch; return $d
}
set a [load $ref]; set b [load $new]; set bad 0
foreach k [lsort [dict keys $a]] {
    if {![dict exists $b $k]} { puts "cmp: $k missing in $new"; incr bad; continue }
    set x [dict get $a $k]; set y [dict get $b $k]
    if {[string is double -strict $x] && [string is double -strict $y]} {
        set s [expr {max(abs($x), abs($y), 1e-30)}]
        if {abs($x-$y)/$s > $tol} { puts "cmp: $k differs: $x (committed) vs $y (now)"; incr bad }
    } elseif {$x ne $y} { puts "cmp: $k differs: $x vs $y"; incr bad }
}
foreach k [dict keys $b] { if {![dict exists $a $k]} { puts "cmp: $k new in $new (not committed)"; incr bad } }
set n [dict size $a]
puts "cmp_[file rootname [file tail $ref]]: [expr {$n-$bad}] passed, $bad failed"
exit [expr {$bad > 0}]

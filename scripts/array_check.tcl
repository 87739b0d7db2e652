# The array's acceptance criteria from the results files of `make array`: array_winner
# (bench search_timing: no pattern with a wrong or missing winner, address or valid) and
# write_read (bench array_write, the same on the written array), each per corner run,
# through the open list (spec/open.tcl).
#   tclsh scripts/array_check.tcl -results results/sim ?-run array?
# Ends with "array_check: N passed, M failed, K open".
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts open_list.tcl]
source [file join $root scripts results.tcl]
array set o [list -results results/sim -run [openlist::run array]]
foreach {k v} $argv { if {![info exists o($k)]} { puts stderr "array_check: unknown option $k"; exit 2 }; set o($k) $v }
set rows [openlist::load]
set pass 0; set fail 0; set nopen 0
foreach {bench id} {search_timing array_winner array_write write_read} {
    set files [lsort [glob -nocomplain -directory $o(-results) $bench.schematic.*.res]]
    if {![llength $files]} { puts "$id: no $bench results in $o(-results)"; incr fail; continue }
    foreach f $files {
        lassign [results::name_parts $f] - - corner
        set figs [results::read $f]
        set wrong [expr {[dict exists $figs wrong] ? [dict get $figs wrong] : "missing"}]
        set v [openlist::judge $rows $id wrong schematic $corner $o(-run) [expr {$wrong eq "0" || $wrong eq "0.0"}] $wrong]
        puts "$id | wrong | $corner | $bench: [expr {[dict exists $figs cases] ? [dict get $figs cases] : "?"}] patterns, $wrong wrong | $v"
        if {$v eq "PASS"} { incr pass } elseif {$v eq "OPEN"} { incr nopen } else { incr fail }
    }
}
puts "array_check: $pass passed, $fail failed, $nopen open"
exit [expr {$fail > 0}]

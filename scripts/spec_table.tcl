# Prints the specification table (spec/spec.tcl) as Markdown: brief's figure,
# limit, unit, bench, conditions and whether milestone 1 revised it.
source [file join [file dirname [info script]] spec_check.tcl]
set rows [spec_check::load_spec [lindex $argv 0]]
puts "| id | brief | limit | unit | bench | conditions | revised |"
puts "|---|---|---|---|---|---|---|"
foreach r $rows {
    set lim {}
    foreach c [dict get $r checks] {
        lassign $c f op v scope
        if {$scope eq ""} { set scope corner }
        lappend lim "$f $op $v ($scope)"
    }
    set b [string map {| \\|} [dict get $r brief]]
    set cond [string map {| \\|} [dict get $r cond]]
    puts "| [dict get $r id] | $b | [join $lim {; }] | [dict get $r unit] | [dict get $r bench] | $cond | [dict get $r revised] |"
}

# Print one value of the spec's conditions entry (spec/spec.tcl, {conditions {...}}), for the
# Makefile and shell steps that must not type it:
#   tclsh scripts/spec_cond.tcl ?-spec FILE? KEY ?SUBKEY?
#     KEY: a conditions key (supply_V, ci_corners, mc_samples, ...); SUBKEY: a key inside a
#          dict-valued one (extraction mode)
#     grid: the corner grid (cornerMOShv x cornerCAP x temperature, the 45 labels)
#     mc:   the CI Monte Carlo label, mc<mc_samples>.<mc_corner>
# Lists print as Tcl lists (words separated by spaces). Exit 2 on a malformed spec or an
# unknown key. The spec defaults to spec/spec.tcl beside this script's folder.
source [file join [file dirname [file normalize [info script]]] spec_check.tcl]
namespace eval spec_cond {
    variable spec [file join [file dirname [file dirname [file normalize [info script]]]] spec spec.tcl]
}
proc spec_cond::value {c key args} {
    switch -- $key {
        grid { set v [spec_check::grid $c] }
        mc   { set v mc[dict get $c mc_samples].[dict get $c mc_corner] }
        default {
            if {![dict exists $c $key]} { error "spec_cond: no condition '$key' (keys: [join [dict keys $c] {, }], grid, mc)" }
            set v [dict get $c $key]
        }
    }
    foreach k $args {
        if {[llength $v] % 2 || ![dict exists $v $k]} { error "spec_cond: $key has no '$k'" }
        set v [dict get $v $k]
    }
    return $v
}
proc spec_cond::main {argv} {
    variable spec
    if {[lindex $argv 0] eq "-spec"} { set spec [lindex $argv 1]; set argv [lrange $argv 2 end] }
    if {![llength $argv]} {
        puts stderr "usage: tclsh spec_cond.tcl ?-spec FILE? KEY|grid|mc ?SUBKEY ...?"; return 2
    }
    if {[catch {spec_cond::value [spec_check::conditions $spec] {*}$argv} v]} { puts stderr $v; return 2 }
    puts $v
    return 0
}
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [spec_cond::main $::argv]
}

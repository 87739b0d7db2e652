# The process kit every entry point needs (spec/spec.tcl conditions: kit). PDK unset takes the
# kit's name; PDK set to anything else, or a PDK_ROOT without the kit's ngspice models, stops
# the entry point with one line naming the kit and the path (exit 2): the machine's shell says
# PDK=sky130A, and a wrong kit must not run silently as the right one, nor fail later as
# "store failed (log ...)".
#   source scripts/kit.tcl; kit::require WHO     (from a Tcl entry point)
#   tclsh scripts/kit.tcl                        prints "ok KIT" or the one line (the Makefile)
if {![namespace exists ::spec_check]} { source [file join [file dirname [file normalize [info script]]] spec_check.tcl] }
namespace eval kit {
    variable spec [file join [file dirname [file dirname [file normalize [info script]]]] spec spec.tcl]
    # a file of the kit every flow reads (the benches' corner models)
    variable probe {libs.tech ngspice models cornerMOShv.lib}
}
# "" when the environment holds the kit, else the one line; sets PDK/PDK_ROOT defaults
proc kit::check {} {
    variable spec; variable probe
    set kit [dict get [spec_check::conditions $spec] kit]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { set ::env(PDK_ROOT) /opt/pdk }
    set root $::env(PDK_ROOT)
    if {[info exists ::env(PDK)] && $::env(PDK) ne "" && $::env(PDK) ne $kit} {
        return "kit: PDK=$::env(PDK), but this project is built on $kit (export PDK=$kit; PDK_ROOT=$root)"
    }
    set f [file join $root $kit {*}$probe]
    if {![file isfile $f]} {
        return "kit: $kit not found under PDK_ROOT=$root (no $f)"
    }
    set ::env(PDK) $kit
    return ""
}
proc kit::require {who} {
    set m [kit::check]
    if {$m ne ""} { puts stderr "$who: $m"; exit 2 }
}
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    set m [kit::check]
    if {$m ne ""} { puts $m; exit 2 }
    puts "ok $::env(PDK)"
}

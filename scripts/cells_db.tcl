# Reads xschem/cells.tcl (the cell descriptions) with sizing/sizes.tcl and
# evaluates every device parameter. Result: the dict ::cells, keyed by cell:
#   pins  {name dir ...}     dir in/out/io
#   insts {{name type {pin net ...} {param value ...}} ...}
# Types: nmos pmos cap, or a cell name. Used by gen_cells.tcl and tests.
namespace eval cells_db {}
proc cells_db::load {cellsfile sizesfile {overrides {}}} {
    set ::cells [dict create]
    namespace eval ::cells_db::sz {}
    array unset ::cells_db::sz::size
    namespace eval ::cells_db::sz [list source $sizesfile]
    # overrides: {key value ...} for planted faults (never edits sizes.tcl)
    foreach {k v} $overrides { set ::cells_db::sz::size($k) $v }
    set f [open $cellsfile]; set text [read $f]; close $f
    set i [interp create -safe]
    $i alias cell cells_db::def
    $i eval $text
    interp delete $i
    return $::cells
}
proc cells_db::def {name pins body} {
    if {[dict exists $::cells $name]} { error "cell $name defined twice" }
    set insts {}
    foreach line [split $body \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 4} { error "cell $name: bad instance line: $line" }
        lassign $line iname type conn params
        set p {}
        foreach {k expr} $params {
            if {[catch {namespace eval ::cells_db::sz [list expr $expr]} v]} {
                error "cell $name, $iname: parameter $k = $expr: $v"
            }
            dict set p $k $v
        }
        lappend insts [list $iname $type $conn $p]
    }
    dict set ::cells $name [dict create pins $pins insts $insts]
}
# device model, pin order and SPICE parameter text of a primitive
proc cells_db::prim {type params} {
    switch $type {
        nmos - pmos {
            set ng [expr {[dict exists $params ng] ? int([dict get $params ng]) : 1}]
            list sg13_hv_$type {d g s b} \
                [format "w=%gu l=%gu ng=%d m=1" [dict get $params w] [dict get $params l] $ng]
        }
        cap { list cap_cmim {top bot} [format "w=%gu l=%gu" [dict get $params w] [dict get $params l]] }
        default { return "" }
    }
}
# SPICE subcircuits of every cell (children before parents)
proc cells_db::spice {} {
    set out ""; set done {}
    foreach c [dict keys $::cells] { append out [cells_db::spice_cell $c done] }
    return $out
}
proc cells_db::spice_cell {c doneVar} {
    upvar $doneVar done
    if {$c in $done} { return "" }
    set out ""
    set d [dict get $::cells $c]
    foreach inst [dict get $d insts] {
        lassign $inst - type
        if {[dict exists $::cells $type]} { append out [cells_db::spice_cell $type done] }
    }
    set pins [dict keys [dict get $d pins]]
    append out ".subckt $c [join $pins]\n"
    foreach inst [dict get $d insts] {
        lassign $inst iname type conn params
        set pr [cells_db::prim $type $params]
        if {$pr ne ""} {
            lassign $pr model order ptext
            set nets {}; foreach p $order { lappend nets [dict get $conn $p] }
            append out "X$iname [join $nets] $model $ptext\n"
        } elseif {[dict exists $::cells $type]} {
            set nets {}
            foreach p [dict keys [dict get $::cells $type pins]] {
                if {![dict exists $conn $p]} { error "cell $c, $iname: pin $p of $type not connected" }
                lappend nets [dict get $conn $p]
            }
            append out "X$iname [join $nets] $type\n"
        } else { error "cell $c, $iname: unknown type $type" }
    }
    append out ".ends $c\n\n"
    lappend done $c
    return $out
}

# check_cells.tcl - netlists every cell schematic with xschem (batch) and
# compares the netlist of each cell's top subckt with cells_db::spice:
# same port list (names and order), same devices (by instance name), same
# models, same nets per pin (internal nets up to a consistent renaming,
# ports by name), same w/l/ng/m (numerically).
#   tclsh scripts/check_cells.tcl ?-dir xschem? ?-sizes sizing/sizes.tcl? ?-out build/check_cells? ?-v?
# -dir: where the .sch/.sym/xschemrc are (e.g. an edited copy).
# Prints one line per cell and "cells: N passed, M failed"; exit 1 on failure.
# Needs PDK=ihp-sg13g2 and PDK_ROOT set (the kit xschemrc reads them).
set root [file dirname [file dirname [file normalize [info script]]]]
set dir   [file join $root xschem]
set sizes [file join $root sizing sizes.tcl]
set cellsfile [file join $root xschem cells.tcl]
set out   [file join $root build check_cells]
set verbose 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    switch -- $k {
        -dir   { set dir   [file normalize [lindex $argv [incr i]]] }
        -sizes { set sizes [file normalize [lindex $argv [incr i]]] }
        -cells { set cellsfile [file normalize [lindex $argv [incr i]]] }
        -out   { set out   [file normalize [lindex $argv [incr i]]] }
        -v     { set verbose 1 }
        default { puts stderr "usage: tclsh scripts/check_cells.tcl ?-dir xschem? ?-sizes sizing/sizes.tcl? ?-out dir? ?-v?"; exit 2 }
    }
}
source [file join $root scripts kit.tcl]
kit::require check_cells

source [file join $root scripts cells_db.tcl]
cells_db::load $cellsfile $sizes

# SPICE number with SI suffix -> double ("" if not a number)
proc spnum {s} {
    set s [string tolower $s]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $s - m suf]} { return "" }
    set mult 1.0
    foreach {p f} {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} {
        if {[string match $p* $suf]} { set mult $f; break }
    }
    return [expr {double($m) * $mult}]
}

# parse subckts of a SPICE text: dict name -> {ports {...} insts {name {nets model params}}}
# xschem writes the top cell as "**.subckt ... **.ends"; both forms are read.
proc parse_spice {text} {
    set lines {}
    foreach l [split $text \n] {
        if {[string match +* $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } elseif {[string match {\*+*} $l] && [string match -nocase {\*\*.subckt*} [lindex $lines end]]} {
            # xschem comments out a top cell's .subckt line, continuation too
            lset lines end "[lindex $lines end] [string range $l 2 end]"
        } else { lappend lines $l }
    }
    set res [dict create]; set cur ""
    foreach l $lines {
        set l [string trim $l]
        if {[regexp -nocase {^\*{0,2}\.subckt\s+(\S+)\s*(.*)$} $l - name ports]} {
            set cur [string tolower $name]
            dict set res $cur [dict create ports [join [string tolower $ports]] insts {}]
            continue
        }
        if {[regexp -nocase {^\*{0,2}\.ends} $l]} { set cur ""; continue }
        if {$cur eq "" || $l eq "" || [string index $l 0] in {* . $}} continue
        set toks [string tolower $l]
        set name [lindex $toks 0]
        set params {}; set pos {}
        foreach t [lrange $toks 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $t - k v]} { dict set params $k $v } else { lappend pos $t }
        }
        set model [lindex $pos end]; set nets [lrange $pos 0 end-1]
        dict set res $cur insts $name [list $nets $model $params]
    }
    return $res
}

# instance name -> cells.tcl iname. cells_db: X<iname>; xschem: XM<iname>
# (MOS), XC<iname> (cap), <iname> (subcells; inames start with x)
proc ref_iname {n} { return [string range $n 1 end] }
proc sch_iname {n model} {
    switch -glob -- $model {
        sg13_hv_?mos { if {[string match xm* $n]} { return [string range $n 2 end] } }
        cap_cmim     { if {[string match xc* $n]} { return [string range $n 2 end] } }
        default      { return $n }
    }
    return "?$n"
}

# compare subckt c: ref (cells_db) vs sch (xschem); returns list of errors
proc compare {c ref sch} {
    set err {}
    set rports [dict get $ref ports]; set sports [dict get $sch ports]
    if {$rports ne $sports} { lappend err "ports: xschem {$sports}, cells.tcl {$rports}" }
    set r [dict create]; set s [dict create]
    dict for {n v} [dict get $ref insts] { dict set r [ref_iname $n] $v }
    dict for {n v} [dict get $sch insts] {
        set in [sch_iname $n [lindex $v 1]]
        if {[dict exists $s $in]} { lappend err "duplicate instance $n" }
        dict set s $in $v
    }
    foreach in [dict keys $r] { if {![dict exists $s $in]} { lappend err "missing instance $in" } }
    foreach in [dict keys $s] { if {![dict exists $r $in]} { lappend err "extra instance $in" } }
    set r2s [dict create]; set s2r [dict create]
    foreach in [lsort [dict keys $r]] {
        if {![dict exists $s $in]} continue
        lassign [dict get $r $in] rn rm rp
        lassign [dict get $s $in] sn sm sp
        if {$rm ne $sm} { lappend err "$in: model $sm, expected $rm"; continue }
        if {[llength $rn] != [llength $sn]} { lappend err "$in: [llength $sn] nets, expected [llength $rn]"; continue }
        foreach a $rn b $sn k [iota [llength $rn]] {
            set where "$in pin [expr {$k+1}]"
            if {$a in $rports || $b in $rports} {
                if {$a ne $b} { lappend err "$where: net $b, expected $a" }
                continue
            }
            if {[dict exists $r2s $a] && [dict get $r2s $a] ne $b} {
                lappend err "$where: net $b, expected the net of $a (= [dict get $r2s $a])"
            } elseif {[dict exists $s2r $b] && [dict get $s2r $b] ne $a} {
                lappend err "$where: net $b shorts internal nets $a and [dict get $s2r $b]"
            } else { dict set r2s $a $b; dict set s2r $b $a }
        }
        foreach k [lsort -unique [concat [dict keys $rp] [dict keys $sp]]] {
            set a [expr {[dict exists $rp $k] ? [dict get $rp $k] : ($k eq "m" ? 1 : "")}]
            set b [expr {[dict exists $sp $k] ? [dict get $sp $k] : ($k eq "m" ? 1 : "")}]
            set an [spnum $a]; set bn [spnum $b]
            if {$an eq "" || $bn eq ""} {
                if {$a ne $b} { lappend err "$in: $k=$b, expected $k=$a" }
            } elseif {abs($an-$bn) > 1e-9*max(abs($an),abs($bn))} {
                lappend err "$in: $k=$b, expected $k=$a"
            }
        }
    }
    foreach b [dict keys $s2r] {
        if {[regexp {^net[0-9]+$} $b]} { lappend err "unlabeled net $b (an unconnected pin?)" }
    }
    return $err
}
proc iota {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $i }; return $l }

set ref [parse_spice [cells_db::spice]]
file mkdir $out
set rc [file join $dir xschemrc]
set pass 0; set fail 0
set t0 [clock milliseconds]
foreach c [dict keys $::cells] {
    set sch [file join $dir $c.sch]
    set nl [file join $out $c.spice]
    file delete $nl
    set err {}
    if {![file exists $sch]} {
        lappend err "no $sch"
    } else {
        # xschem exits 10 on netlist errors (e.g. "undriven node", i.e. an
        # unconnected pin, anywhere in the hierarchy); they go to the -l log
        set log [file join $out $c.log]
        file delete $log
        set code 0
        if {[catch {exec xschem -n -s -q -x --rcfile $rc -o $out -l $log $sch </dev/null 2>@1} msg opts]} {
            set code [lindex [dict get $opts -errorcode] end]
        }
        set xerr {}
        if {[file exists $log]} {
            set f [open $log]
            set where ""
            foreach l [split [read $f] \n] {
                if {[regexp {^-{5,}(.*)$} $l - p]} { set where [file tail $p] }
                if {[regexp -nocase {error|warning} $l]} { lappend xerr "$where: [string trim $l]" }
            }
            close $f
        }
        if {$code != 0} { lappend err "xschem exit $code (netlist errors in $c or a subcell): [join $xerr {; }]" }
    }
    if {![file exists $sch]} {
        # nothing to compare
    } elseif {![file exists $nl]} {
        lappend err "xschem wrote no $nl: $msg"
    } else {
        set f [open $nl]; set text [read $f]; close $f
        # keep only the top cell ("**.subckt c" up to "**.ends")
        set top ""; set in 0
        foreach l [split [string tolower $text] \n] {
            if {[regexp "^\\*\\*\\.subckt\\s+[string tolower $c](\\s|\$)" $l]} { set in 1 }
            if {$in} { append top $l \n }
            if {$in && [string match {\*\*.ends*} $l]} break
        }
        set sn [parse_spice $top]
        if {![dict exists $sn $c]} {
            lappend err "no top subckt $c in $nl"
        } else {
            set err [concat $err [compare $c [dict get $ref $c] [dict get $sn $c]]]
        }
        if {$verbose && [llength $xerr]} { puts "  xschem: [join $xerr {; }]" }
    }
    if {[llength $err]} {
        incr fail
        puts "FAIL $c: [llength $err] difference(s)"
        foreach e [lrange $err 0 19] { puts "     $e" }
        if {[llength $err] > 20} { puts "     ..." }
    } else {
        incr pass
        set nd [dict size [dict get $ref $c insts]]
        puts "ok   $c ($nd instances)"
    }
}
set ms [expr {[clock milliseconds] - $t0}]
puts "cells: $pass passed, $fail failed ([format %.2f [expr {$ms/1000.0}]] s, netlists in $out)"
exit [expr {$fail > 0}]

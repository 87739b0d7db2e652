# pex/run.tcl - parasitic extraction of the laid-out cells for simulation (issue 5).
# Magic (the kit's magicrc, set up as drc/ and lvs/ do: drc/common.tcl) flattens each cell,
# extracts devices, parasitic C (to substrate and net to net, no threshold) and, in mode rc,
# wire resistance (extresist), and writes ngspice format; this script then gives the subckt the
# cell's name and the schematic's pin order (xschem/cells.tcl via scripts/cells_db.tcl) and
# checks the two have the same pins.
# Mode c (the default, what the benches use): devices and parasitic C. Mode rc adds extresist's
# wire R, but its node capacitance does not reconcile with mode c (Magic 8.3.629: the OTA's
# total parasitic C 288 fF against 144 fF, its tail-source net 24 fF against 5 fF: the .res.ext
# node caps come on top of the node's own), so R is not used until that is understood.
# Mode default and the coupling-C threshold: the spec's conditions, `extraction` (spec/spec.tcl).
#   tclsh pex/run.tcl ?-dir build/layout? ?-out build/pex? ?-mode c|rc? CELL ...
# -> OUT/CELL.pex.spice (never committed). Prints one line per cell and "pex: N passed, M failed".
set pargs {}; set out ""; set mode ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -out  { set out [file normalize [lindex $argv [incr i]]] }
        -mode { set mode [lindex $argv [incr i]] }
        default { lappend pargs [lindex $argv $i] }
    }
}
set argv $pargs
source [file join [file dirname [file normalize [info script]]] .. drc common.tcl]
source [file join $root scripts spec_check.tcl]
set EXT [dict get [spec_check::conditions [file join $root spec spec.tcl]] extraction]
if {$mode eq ""} { set mode [dict get $EXT mode] }
set cthresh [dict get $EXT cthresh_fF]
if {$out eq ""} { set out [file join $root build pex] }
if {$mode ni {rc c}} { puts "pex: -mode must be rc or c"; exit 2 }
set pexcells $cells
source [file join $root scripts cells_db.tcl]
cells_db::load [file join $root xschem cells.tcl] [file join $root sizing sizes.tcl]
file mkdir $out

proc pexmerge {text} {
    set out {}; set order {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_hv_[np]mos) (.*)$} $line -> d g s b m ps] && ![regexp {(^| )m=} $ps]} {
            # drain and source are interchangeable when their AD/PD equal AS/PS
            set p [dict create {*}[string map {= " "} $ps]]
            if {[dict get $p ad] eq [dict get $p as] && [dict get $p pd] eq [dict get $p ps] && [string compare $d $s] > 0} {
                lassign [list $s $d] d s
            }
            set k [list $d $g $s $b $m $ps]
            if {![info exists n($k)]} { set n($k) 0; lappend order $k; lappend out "@[llength $order]" }
            incr n($k)
        } else { lappend out $line }
    }
    set i 0
    set res {}
    foreach line $out {
        if {[regexp {^@(\d+)$} $line -> j]} {
            set k [lindex $order [expr {$j-1}]]
            lassign $k d g s b m ps
            lappend res "X[incr i] $d $g $s $b $m $ps[expr {$n($k) > 1 ? " m=$n($k)" : ""}]"
        } else { lappend res $line }
    }
    join $res \n
}

set pass 0; set fail 0
foreach c $pexcells {
    set t0 [clock milliseconds]
    set err {}
    set raw [file join $out $c.pex.raw.spice]
    set dst [file join $out $c.pex.spice]
    file delete -force $raw $dst [file join $out work_$c]
    if {![file exists [file join $dir $c.mag]]} {
        lappend err "no $dir/$c.mag (make layout)"
    } elseif {![dict exists $::cells $c]} {
        lappend err "no cell $c in xschem/cells.tcl"
    } else {
        set log [file join $out $c.magic.log]
        catch {exec magic -dnull -noconsole -rcfile $rc [file join $root pex magic_pex.tcl] $dir $c $out $mode $cthresh </dev/null >$log 2>@1}
        if {![file exists $raw]} { lappend err "Magic wrote no netlist (log $log)" }
    }
    if {![llength $err]} {
        set f [open $raw]; set text [read $f]; close $f
        # continuation lines joined (a cell with many ports, wta8, has its .subckt line continued)
        regsub -all {\n\+} $text { } text
        set want [dict keys [dict get $::cells $c pins]]
        if {![regexp -line "^\\.subckt ${c}_pexflat (.*)$" $text -> got]} {
            lappend err "no .subckt ${c}_pexflat line in $raw"
        } elseif {[lsort $got] ne [lsort $want]} {
            lappend err "extracted ports {$got} differ from the schematic's {$want}"
        } else {
            # ports in the schematic's order under the cell's own name; Magic's "$ **FLOATING"
            # remarks (parasitic C on a node that only a resistor reaches) dropped
            regsub -line "^\\.subckt ${c}_pexflat .*$" $text ".subckt $c [join $want]" text
            regsub -all -line {^\.ends.*$} $text ".ends $c" text
            regsub -all -line {\s+\$ \*\*FLOATING$} $text {} text
            # a cell without a substrate tap (c12: caps only) keeps Magic's substrate node "sub"
            # inside; the substrate is vss everywhere in this design (p+ taps on vss): tie it
            set subnote ""
            if {"vss" in $want && [regexp -line {^[XC]\S*( \S+)* sub( |$)} $text]} {
                regsub -all -line {^([XC]\S*(?: \S+)*?) sub( |$)} $text {\1 vss\2} text
                regsub -all -line {^([XC]\S*(?: \S+)*?) sub( |$)} $text {\1 vss\2} text
                set subnote ", substrate node sub tied to vss (no tap in the cell)"
                regsub -all -line {^C\S+ (\S+) \1 \S+\n} $text {} text
            }
            # parallel fingers: Magic writes each finger of a multi-finger device as a device of
            # its own (same nodes, same W/L/AD/AS/PD/PS); they are merged into one instance with
            # m=N, which the kit's subckt takes as mult (the same N devices in parallel, exact)
            # and which costs ngspice one model evaluation instead of N
            set text [pexmerge $text]
            set nx [regexp -all -line {^X} $text]; set nc [regexp -all -line {^C} $text]; set nr [regexp -all -line {^R} $text]
            set ctot 0
            foreach {- v} [regexp -all -inline -line {^C\S+ \S+ \S+ (\S+)$} $text] {
                set m 1
                if {[regexp {^([-0-9.e+]+)([fpa]?)$} $v -> num sfx]} {
                    set ctot [expr {$ctot + $num*[dict get {f 1 p 1000 a 0.001 "" 1e15} $sfx]}]
                }
            }
            set hdr "* $c: Magic extraction (mode $mode: devices, parasitic C[expr {$mode eq "rc" ? ", wire R" : ""}]) of build/layout/$c.mag$subnote\n"
            append hdr "* ports in the order of xschem/cells.tcl; written by pex/run.tcl, never committed\n"
            set f [open $dst w]; puts -nonewline $f $hdr$text; close $f
        }
    }
    set s [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]]
    if {[llength $err]} { incr fail; puts "FAIL $c: [join $err {; }] ($s s)" } \
    else { incr pass; puts [format "ok   %s: %d devices, %d C (%.1f fF total), %d R%s -> %s (%s s)" $c $nx $nc $ctot $nr $subnote $dst $s] }
}
puts "pex: $pass passed, $fail failed"
exit [expr {$fail > 0}]

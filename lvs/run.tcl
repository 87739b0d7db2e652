# lvs/run.tcl - LVS of layout cells (issue 5): Magic extraction (ext2spice lvs) against the
# xschem netlist of the cell (xschem/<cell>.sch, netlisted as scripts/check_cells.tcl does, the
# top "**.subckt" made a real subckt), compared by netgen with lvs/setup.tcl (the kit's setup
# file, MOS W/L tolerance 0.1 % instead of 1 %).
# netgen exits 0 in all cases: a cell passes only when the report says "Circuits match uniquely."
# and has no "Property errors were found".
#   tclsh lvs/run.tcl ?-dir build/layout? ?-expect clean|fail|prop? CELL[=SCHEMATIC] ...
# CELL=SCHEMATIC compares a planted-fault layout cell (store_f_short=store) with the clean
# schematic; CELL=FILE.spice compares with a reference netlist in DIR (subckt CELL);
# -expect fail counts a check as passed when LVS fails; -expect prop only when the circuits
# match and a property differs (a planted size error must not pass as a topology error).
# Prints one line per cell and "lvs: N passed, M failed".
source [file join [file dirname [file normalize [info script]]] .. drc common.tcl]
set setup [file join $root lvs setup.tcl]

set pass 0; set fail 0
foreach spec $cells {
    lassign [split $spec =] c sch
    if {$sch eq ""} { set sch $c }
    set t0 [clock milliseconds]
    set w [file join $dir lvs_$c]
    file delete -force $w; file mkdir $w
    set err {}
    # --- layout netlist
    file delete [file join $dir $c.lvs.spice]
    catch {exec magic -dnull -noconsole -rcfile $rc [file join $root lvs magic_ext.tcl] $dir $c </dev/null >[file join $w magic.log] 2>@1}
    if {![file exists [file join $dir $c.lvs.spice]]} { lappend err "no extracted netlist (log $w/magic.log)" }
    # --- schematic netlist (SCHEMATIC.spice: a reference netlist in DIR with subckt CELL, for a
    # cell that has no xschem schematic, written by its generator)
    if {[string match *.spice $sch]} {
        set ref [file join $dir $sch]
        set sch $c
        if {![file exists $ref]} { lappend err "no reference netlist $ref" }
    } else {
        set xlog [file join $w xschem.log]
        if {[catch {exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] -o $w -l $xlog [file join $root xschem $sch.sch] </dev/null 2>@1} msg]} {
            lappend err "xschem: $msg"
        }
        set xnl [file join $w $sch.spice]
        set ref [file join $w $sch.sch.spice]
        if {[file exists $xnl]} {
            set f [open $xnl]; set t [read $f]; close $f
            regsub -all -line {^\*\*\.subckt} $t .subckt t
            regsub -all -line {^\*\*\.ends} $t .ends t
            set f [open $ref w]; puts -nonewline $f $t; close $f
        } else { lappend err "xschem wrote no $xnl" }
    }
    set report [file join $w report.out]
    set result "not run"
    if {![llength $err]} {
        catch {exec netgen -batch lvs "[file join $dir $c.lvs.spice] $c" "$ref $sch" $setup $report >[file join $w netgen.log] 2>@1}
        if {![file exists $report]} {
            lappend err "netgen wrote no report"
        } else {
            set f [open $report]; set r [read $f]; close $f
            set match [regexp {Final result: Circuits match uniquely\.} $r]
            set prop [regexp {Property errors were found} $r]
            if {$match && !$prop} { set result match } else {
                set result [expr {$match ? "property errors" : "mismatch"}]
                # the differing properties, e.g. "w 1.155e-06 vs 1.15e-06 (delta=0.434%, cutoff=0.1%)"
                set pl [regexp -all -inline -line {^ (\S+) circuit1: (\S+) +circuit2: (\S+) +(\(.*\))$} $r]
                if {[llength $pl]} { append result ": [join [lmap {- k a b d} $pl {format "%s %s vs %s %s" $k $a $b $d}] {; }]" }
                lappend err "netgen: $result (report $report)"
            }
        }
    }
    set s [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]]
    if {$expect eq "clean"} {
        if {![llength $err]} { incr pass; puts "ok   $c: circuits match uniquely, no property errors ($s s)" } \
        else { incr fail; puts "FAIL $c: [join $err {; }] ($s s)" }
    } else {
        set caught [expr {[string match "property errors*" $result] || ($expect ne "prop" && $result eq "mismatch")}]
        if {$caught} { incr pass; puts "ok   $c: planted fault caught ($result vs $sch) ($s s)" } \
        else { incr fail; puts "FAIL $c: planted fault NOT caught ($result; [join $err {; }]) ($s s)" }
    }
}
puts "lvs: $pass passed, $fail failed"
exit [expr {$fail > 0}]

# Behavioural view (issue 6): shared procs of scripts/fit.tcl and scripts/va_check.tcl.
#  - reading the transistor benches' raw rows back (decks + echoed rows under build/...)
#  - least squares
#  - the DUT netlist of the behavioural view: the schematic netlist of every cell with
#    the subcircuits `store` and `absdiff` replaced by wrappers of the Verilog-A modules
#    km_store / km_absdiff (va/*.va), so a bench deck instantiates either view unchanged
#  - running decks with the OSDI modules loaded
# Needs scripts/bench_lib.tcl sourced first (bench::, cells_db::, ::root).
package require math::linearalgebra
namespace eval va {
    variable cells {store absdiff}
    # every compiled model (make va) and the array-level wrappers of va/array_va.spice
    variable models {store absdiff word wta dec enc}
    variable array_cells {word_l1 word wta8 dec3to8 enc8to3 array8x4}
}
# corner label -> the file base the benches use (mos_tt.cap_typ.-40 -> mos_tt_cap_typ_m40)
proc va::base {clabel} { string map {. _ - m} $clabel }

# --- raw rows of absdiff_transfer ------------------------------------------------
# Every deck <base>_<i>[_retry_<s>[_<k>]_<a>_<b>].cir in dir carries its operands in
# "compose pa/pb values ... 0" (trailing spare value) and echoes "s k o0 o1 iavg"
# into <same>.res. Returns a list of {va vb dout} with dout = o1 - o0 (the bench's
# own definition); a later retry deck overrides a failed row of the same pair.
proc va::absdiff_rows {dir clabel} {
    set base [va::base $clabel]
    set files [lsort [glob -nocomplain -directory $dir ${base}_*.cir]]
    set out [dict create]
    # main decks first, then retries, then trap retries
    set ordered {}
    foreach pat [list "^${base}_\\d+\\.cir\$" "^${base}_\\d+_retry_(?:\[^_\]+_)\{2,3\}\[^_\]+\\.cir\$" "_trap\\.cir\$"] {
        foreach f $files { if {[regexp $pat [file tail $f]] && $f ni $ordered} { lappend ordered $f } }
    }
    foreach cir $ordered {
        set res [file rootname $cir].res
        if {![file exists $res]} continue
        set fh [open $cir]; set t [read $fh]; close $fh
        if {![regexp -line {^compose pa values (.*)$} $t -> pa] || ![regexp -line {^compose pb values (.*)$} $t -> pb]} {
            error "$cir: no operand lists"
        }
        set pa [lrange $pa 0 end-1]; set pb [lrange $pb 0 end-1]
        foreach r [bench::rows $res] {
            if {[llength $r] != 5} continue
            lassign $r s k o0 o1
            if {![string is double -strict $o0] || ![string is double -strict $o1]} continue
            set k [expr {int($k)}]
            set a [lindex $pa $k]; set b [lindex $pb $k]
            dict set out [format %.4f,%.4f $a $b] [list [expr {double($a)}] [expr {double($b)}] [expr {$o1 - $o0}]]
        }
    }
    if {![dict size $out]} { error "no absdiff rows for $clabel under $dir (run scripts/run_bench.tcl first)" }
    return [dict values $out]
}
# --- raw rows of word_l1 ------------------------------------------------------------
# Every deck l1_<base>_*.cir in dir (xschem/tb/word.tcl, main and retry decks) carries its
# operands in "compose pa<i>/pb<i> values ... 0" (i = 0..3, trailing spare value) and echoes
# "k o0 o1" into <same>.res. Returns a list of {a b dout}, a and b the four search and four
# stored operands, dout = o1 - o0 (the bench's definition); a retry overrides a failed row.
proc va::word_rows {dir clabel} {
    set base l1_[va::base $clabel]
    set files [lsort [glob -nocomplain -directory $dir ${base}_*.cir]]
    set ordered [concat [lsearch -all -inline -regexp $files "${base}_\\d+\\.cir\$"] [lsearch -all -inline -regexp $files "_retry"]]
    set out [dict create]
    foreach cir $ordered {
        set res [file rootname $cir].res
        if {![file exists $res]} continue
        set fh [open $cir]; set t [read $fh]; close $fh
        for {set i 0} {$i < 4} {incr i} {
            if {![regexp -line "^compose pa$i values (.*)\$" $t -> pa($i)] || ![regexp -line "^compose pb$i values (.*)\$" $t -> pb($i)]} {
                error "$cir: no operand lists"
            }
        }
        foreach r [bench::rows $res] {
            if {[llength $r] != 3} continue
            lassign $r k o0 o1
            if {![string is double -strict $o0] || ![string is double -strict $o1]} continue
            set k [expr {int($k)}]
            set a {}; set b {}
            for {set i 0} {$i < 4} {incr i} { lappend a [expr {double([lindex $pa($i) $k])}]; lappend b [expr {double([lindex $pb($i) $k])}] }
            dict set out [list $a $b] [list $a $b [expr {$o1 - $o0}]]
        }
    }
    if {![dict size $out]} { error "no word_l1 rows for $clabel under $dir (run scripts/run_bench.tcl -bench word_l1 first)" }
    return [dict values $out]
}
# basis of the word fit: off, then the element terms of va::absdiff_basis summed over the
# four elements (gain k2 k3 km kmm kma), then the word's own terms in the sum S of the
# elements' |d| (q2 q3): the word amplifier settles one output step of size ~S, so its
# compression goes with the word's L1, not with each element's (one 0.45 V element and four
# of 0.11 V compress alike). S is clamped at smax (beyond the fitted range the cubic turns).
namespace eval va { variable word_terms {off gain k2 k3 km kmm kma q2 q3} }
proc va::word_basis {a b vmid {smax 1e9}} {
    set s {0 0 0 0 0 0}
    foreach x $a y $b {
        set e [lrange [va::absdiff_basis $x $y $vmid] 1 end]
        set s [lmap u $s v $e { expr {$u + $v} }]
    }
    set S [expr {min([lindex $s 0], $smax)}]
    concat 1.0 $s [expr {$S*$S}] [expr {$S*$S*$S}]
}
# --- raw rows of store_droop ----------------------------------------------------
# droop_<base>.cir measures h<i> and e<i> at two times; .res rows "v h e".
# Returns {th te rows} with rows {v h e}.
proc va::store_rows {dir clabel} {
    set cir [file join $dir droop_[va::base $clabel].cir]
    set res [file rootname $cir].res
    if {![file exists $cir] || ![file exists $res]} { error "no store_droop rows for $clabel under $dir (run scripts/run_bench.tcl first)" }
    set fh [open $cir]; set t [read $fh]; close $fh
    if {![regexp {meas tran h0 find v\(vs0\) at=(\S+)} $t -> th] || ![regexp {meas tran e0 find v\(vs0\) at=(\S+)} $t -> te]} {
        error "$cir: measurement times not found"
    }
    set rows [bench::rows $res]
    foreach r $rows { foreach x $r { if {![string is double -strict $x]} { error "$res: bad row '$r'" } } }
    list [va::spice_num $th] [va::spice_num $te] $rows
}
# SPICE number with a scale suffix -> double
proc va::spice_num {s} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpf])?$} $s -> m x]} { error "not a SPICE number: $s" }
    set f [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $x]]
    expr {$m * $f}
}
# --- least squares ----------------------------------------------------------------
# rows: list of basis-value lists; ys: targets. Returns {coeffs maxres rmsres residuals}
proc va::lsq {rows ys} {
    set A {}
    foreach r $rows { lappend A $r }
    set c [math::linearalgebra::leastSquaresSVD $A $ys]
    set res {}; set mx 0; set ss 0
    foreach r $rows y $ys {
        set p 0; foreach x $r k $c { set p [expr {$p + $x*$k}] }
        set e [expr {$y - $p}]
        lappend res $e
        set mx [expr {max($mx, abs($e))}]; set ss [expr {$ss + $e*$e}]
    }
    list $c $mx [expr {sqrt($ss/max(1,[llength $ys]))}] $res
}
# --- the behavioural model's transfer, evaluated in Tcl (fit residuals; the check
# uses ngspice) -------------------------------------------------------------------
# basis of the absdiff fit: names and values at operands (a, b)
namespace eval va { variable absdiff_terms {off gain k2 k3 km kmm kma} }
proc va::absdiff_basis {a b vmid} {
    set d [expr {$a - $b}]; set ad [expr {abs($d)}]; set m [expr {0.5*($a+$b) - $vmid}]
    list 1.0 $ad [expr {$ad*$ad}] [expr {$ad*$ad*$ad}] [expr {$m*$ad}] [expr {$m*$m}] $d
}
# --- behavioural DUT netlist --------------------------------------------------------
# Writes <dir>/dut_va.spice: every schematic subcircuit except store/absdiff, plus the
# wrappers; params: the .param file (va/params.inc or a per-corner one); fault: optional
# {name factor} scaling of one fitted .param (planted model fault).
proc va::dut {dir params {fault {}}} {
    cells_db::load [file join $::root xschem cells.tcl] [file join $::root sizing sizes.tcl]
    set sp [cells_db::spice]
    foreach c $va::cells {
        if {![regsub "\\.subckt $c .*?\\.ends $c\n" $sp "" sp]} { error "schematic netlist has no subckt $c" }
    }
    set fh [open [file join $::root va cells_va.spice]]; set wrap [read $fh]; close $fh
    set text "* behavioural view: schematic cells + Verilog-A store/absdiff (generated by scripts/va_lib.tcl)\n"
    append text ".include [file normalize $params]\n"
    if {[llength $fault]} {
        lassign $fault name factor
        set fh [open $params]; set pt [read $fh]; close $fh
        if {![regexp -line "^\\.param $name = (\\S+)" $pt -> v]} { error "planted fault: no .param $name in $params" }
        append text "* planted model fault: $name x $factor\n.param $name = [expr {$v*$factor}]\n"
    }
    append text $sp $wrap
    file mkdir $dir
    set f [file normalize [file join $dir dut_va[expr {[llength $fault] ? "_fault" : ""}].spice]]
    set fh [open $f w]; puts $fh $text; close $fh
    return $f
}
# the wrappers' pin lists must equal the schematic cells' (same bench deck for both views)
proc va::check_pins {{wrapfile ""}} {
    if {$wrapfile eq ""} { set wrapfile [file join $::root va cells_va.spice] }
    cells_db::load [file join $::root xschem cells.tcl] [file join $::root sizing sizes.tcl]
    set fh [open $wrapfile]; set wrap [read $fh]; close $fh
    set bad {}
    foreach c $va::cells {
        set want [dict keys [dict get $::cells $c pins]]
        if {![regexp -line "^\\.subckt $c (.*)\$" $wrap -> got]} { lappend bad "$c: no wrapper"; continue }
        if {[string trim $got] ne [join $want]} { lappend bad "$c: wrapper pins '$got' != cell pins '[join $want]'" }
    }
    return $bad
}
# the behavioural 8x4 array: km_store/km_word/km_wta8/km_dec (va/array_va.spice, built on the
# store wrapper of va/cells_va.spice), no transistor; fault as in va::dut. Writes
# <dir>/dut_va_array[_fault].spice.
proc va::dut_array {dir params {fault {}}} {
    set text "* behavioural view of array8x4 (generated by scripts/va_lib.tcl): va/array_va.spice\n"
    append text ".include [file normalize $params]\n"
    if {[llength $fault]} {
        lassign $fault name factor
        set P [va::params $params]
        if {![dict exists $P $name]} { error "planted fault: no .param $name in $params" }
        append text "* planted model fault: $name x $factor\n.param $name = [expr {[dict get $P $name]*$factor}]\n"
    }
    append text ".include [file join $::root va cells_va.spice]\n.include [file join $::root va array_va.spice]\n"
    file mkdir $dir
    set f [file normalize [file join $dir dut_va_array[expr {[llength $fault] ? "_fault" : ""}].spice]]
    set fh [open $f w]; puts $fh $text; close $fh
    return $f
}
# pins of the array-level wrappers (va/array_va.spice) against the xschem cells
proc va::check_pins_array {} {
    cells_db::load [file join $::root xschem cells.tcl] [file join $::root sizing sizes.tcl]
    set fh [open [file join $::root va array_va.spice]]; set wrap [read $fh]; close $fh
    set bad {}
    foreach c $va::array_cells {
        set want [dict keys [dict get $::cells $c pins]]
        if {![regexp -line "^\\.subckt $c (.*)\$" $wrap -> got]} { lappend bad "$c: no wrapper"; continue }
        if {[string trim $got] ne [join $want]} { lappend bad "$c: wrapper pins '$got' != cell pins '[join $want]'" }
    }
    return $bad
}
# OSDI files (make va)
proc va::osdi {} {
    set l {}
    foreach c $va::models {
        set f [file join $::root build va $c.osdi]
        if {![file exists $f]} { error "$f missing: run make va" }
        lappend l $f
    }
    return $l
}
# run one deck in dir (one ngspice process, synchronously: nothing else runs in dir while it
# does; va_check, va_smoke and compare_views each have their own -work) with the kit's .spiceinit,
# plus the OSDI modules when osdi is 1; returns the wall time in seconds
proc va::exec_deck {dir name text osdi} {
    file mkdir $dir
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set fh [open $init]; set t [read $fh]; close $fh
    set fh [open [file join $dir .spiceinit] w]
    puts $fh $t; puts $fh "set num_threads=1"
    if {$osdi} { foreach o [va::osdi] { puts $fh "osdi '$o'" } }
    close $fh
    set fh [open [file join $dir $name.cir] w]; puts $fh $text; close $fh
    set t0 [clock microseconds]
    catch {exec -ignorestderr sh -c "cd [list $dir] && exec ngspice -b $name.cir > $name.log 2>&1"}
    return [expr {([clock microseconds] - $t0)*1e-6}]
}
# .param lines of a params file -> dict name -> value
proc va::params {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    set d [dict create]
    foreach {- n v} [regexp -all -inline -line {^\.param (\S+) = (\S+)} $t] { dict set d $n $v }
    return $d
}
# the fitted absdiff transfer (out - vref) at operands a, b from a params dict (no clipping)
proc va::absdiff_eval {P a b} {
    set y 0
    foreach t $va::absdiff_terms x [va::absdiff_basis $a $b [dict get $P km_ad_vmid]] {
        set y [expr {$y + $x*[dict get $P km_ad_$t]}]
    }
    return $y
}

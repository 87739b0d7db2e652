# Shared pieces of the ngspice benches (the fallback runner): corners, DUT
# netlists with planted faults, bias and phase sources, parallel ngspice runs.
# Bench definitions live in xschem/tb/<bench>.tcl and use these procs.
set ::root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::root scripts cells_db.tcl]
source [file join $::root scripts results.tcl]
if {![namespace exists ::spec_check]} { source [file join $::root scripts spec_check.tcl] }
source [file join $::root scripts kit.tcl]
kit::require [expr {[info exists ::argv0] ? [file rootname [file tail $::argv0]] : "bench"}]
namespace eval bench {
    variable jobs 2
    # planted faults: cell instance parameter scalings; the sources stay untouched
    variable faults {
        c1_plus30  {{c12 xc1a w sqrt(1.3)} {c12 xc1a l sqrt(1.3)} {c12 xc1b w sqrt(1.3)} {c12 xc1b l sqrt(1.3)}}
        c3_half    {{absdiff xc3 w sqrt(0.5)} {absdiff xc3 l sqrt(0.5)}}
        sw_x4      {{store xsw w 4.0}}
    }
}
proc bench::sizes {} {
    namespace eval ::bench::sz [list source [file join $::root sizing sizes.tcl]]
    return [array get ::bench::sz::size]
}
# "mos_tt.cap_typ.27" or "mc40.mos_tt.cap_typ.27" -> dict mos cap temp mc; the grid is the
# spec's (spec/spec.tcl conditions); mc0 would run silently as nominal, so N >= 1
proc bench::corner {label} {
    set c [spec_check::conditions [file join $::root spec spec.tcl]]
    set M [dict get $c mos_corners]; set K [dict get $c cap_corners]; set T [dict get $c temps_C]
    set parts [split $label .]
    set mc 0
    set ok 1
    if {[string match mc* [lindex $parts 0]]} {
        if {![regexp {^mc([1-9]\d*)$} [lindex $parts 0] -> mc]} { set ok 0 }
        set parts [lrange $parts 1 end]
    }
    if {!$ok || [llength $parts] != 3 || [lindex $parts 0] ni $M || [lindex $parts 1] ni $K || [lindex $parts 2] ni $T} {
        error "bad corner label '$label': want MOS.CAP.T or mcN.MOS.CAP.T with MOS one of [join $M {, }]; CAP one of [join $K {, }]; T one of [join $T {, }]; N >= 1 Monte Carlo samples"
    }
    dict create mos [lindex $parts 0] cap [lindex $parts 1] temp [lindex $parts 2] mc $mc
}
# DUT subcircuits for a netlist kind; faults scale instance parameters
proc bench::dut {netlist fault dir} {
    cells_db::load [file join $::root xschem cells.tcl] [file join $::root sizing sizes.tcl]
    if {$fault ne ""} {
        if {![dict exists $bench::faults $fault]} { error "unknown fault '$fault'" }
        foreach f [dict get $bench::faults $fault] {
            lassign $f cell inst par factor
            set insts [dict get $::cells $cell insts]; set new {}
            foreach i $insts {
                if {[lindex $i 0] eq $inst} {
                    set p [lindex $i 3]
                    dict set p $par [expr "[dict get $p $par] * $factor"]
                    lset i 3 $p
                }
                lappend new $i
            }
            dict set ::cells $cell insts $new
        }
    }
    switch $netlist {
        schematic { set text [cells_db::spice] }
        extracted { set text [bench::extracted $fault] }
        default { error "netlist '$netlist' not available (schematic, extracted)" }
    }
    set f [file normalize [file join $dir dut_${netlist}[expr {$fault ne "" ? "_$fault" : ""}].spice]]
    set ch [open $f w]; puts $ch $text; close $ch
    return $f
}
# extracted view: the schematic netlist in which every cell that has a layout generator
# (layout/<cell>.tcl) is the subckt Magic extracted from it (pex/run.tcl -> build/pex, same name
# and pin order as the schematic; netgen LVS proves the connectivity). Cells without a layout
# stay schematic. A missing or stale extraction is an error, never a silent schematic fallback.
# (KENMATCH_PEXDIR points it elsewhere: a hand-edited copy for a what-if or a planted fault)
variable bench::pexdir [expr {[info exists ::env(KENMATCH_PEXDIR)] ? [file normalize $::env(KENMATCH_PEXDIR)] : [file join $::root build pex]}]
proc bench::laid_out {} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory [file join $::root layout] *.tcl]] {
        set c [file rootname [file tail $f]]
        if {$c ne "lib" && [dict exists $::cells $c]} { lappend out $c }
    }
    return $out
}
proc bench::extracted {fault} {
    set lay [bench::laid_out]
    # a planted fault scales schematic instance parameters: on a laid-out cell it would vanish
    if {$fault ne ""} {
        foreach f [dict get $bench::faults $fault] {
            if {[lindex $f 0] in $lay} { error "fault '$fault' changes cell [lindex $f 0], which the extracted netlist takes from its layout" }
        }
    }
    set text ""
    foreach c [dict keys $::cells] {
        set none {}; set sch [cells_db::spice_cell $c none]
        # spice_cell also writes the children: keep only this cell's own block
        set own [string range $sch [string first ".subckt $c " $sch] end]
        regexp -line "^\\.subckt $c (.*)$" $own -> pins
        if {$c ni $lay} { append text $own\n; continue }
        set f [file join $bench::pexdir $c.pex.spice]
        if {![file exists $f]} { error "no extracted netlist $f for laid-out cell $c: run make pex (make layout pex)" }
        set ch [open $f]; set x [read $ch]; close $ch
        # stale extraction (sizes changed since make layout pex): device totals must agree
        set want [bench::devsum_sch $c]; set got [bench::devsum_text $x]
        foreach k [lsort -unique [concat [dict keys $want] [dict keys $got]]] {
            set a [expr {[dict exists $want $k] ? [dict get $want $k] : 0}]
            set b [expr {[dict exists $got $k] ? [dict get $got $k] : 0}]
            if {abs($a-$b) > 0.005*max(abs($a),abs($b))} {
                error "extracted netlist $f is stale: $k totals [format %g $b] in the layout, [format %g $a] in the schematic: run make layout pex"
            }
        }
        if {![regexp -line "^\\.subckt $c (.*)$" $x -> xp] || $xp ne $pins} {
            error "$f: .subckt $c pins '[expr {[info exists xp] ? $xp : "?"}]' are not the schematic's '$pins'"
        }
        append text "* cell $c: extracted ($f)\n$x\n"
    }
    return $text
}
# device totals of a cell, for the staleness check: {model l} -> summed W (um), cap_cmim -> area (um2)
proc bench::devsum_sch {c {sum {}}} {
    foreach inst [dict get $::cells $c insts] {
        lassign $inst - type - p
        switch $type {
            nmos - pmos { set k "sg13_hv_$type [format %g [dict get $p l]]"; set v [dict get $p w] }
            cap { set k cap_cmim; set v [expr {[dict get $p w]*[dict get $p l]}] }
            default { set sum [bench::devsum_sch $type $sum]; continue }
        }
        dict set sum $k [expr {([dict exists $sum $k] ? [dict get $sum $k] : 0) + $v}]
    }
    return $sum
}
proc bench::devsum_text {text} {
    set sum {}
    foreach line [split $text \n] {
        if {![regexp {^X\S+ .*? (sg13_hv_[np]mos|cap_cmim) (.*)$} $line -> m ps]} continue
        set w 0; set l 0; set mult 1
        regexp {(?:^| )m=([0-9]+)} $ps -> mult
        regexp {(?:^| )w=([0-9.e+-]+)u} $ps -> w
        regexp {(?:^| )l=([0-9.e+-]+)u} $ps -> l
        set k [expr {$m eq "cap_cmim" ? $m : "$m [format %g $l]"}]
        if {![dict exists $sum $k]} { dict set sum $k 0 }
        dict set sum $k [expr {[dict get $sum $k] + $mult*($m eq "cap_cmim" ? $w*$l : $w)}]
    }
    return $sum
}
# deck header: models for the corner (mismatch libraries for Monte Carlo)
proc bench::header {c title {gmin 1e-12}} {
    set m [dict get $c mos]; set k [dict get $c cap]
    set sfx [expr {[dict get $c mc] > 0 ? "_mismatch" : ""}]
    # leakage benches pass gmin 1e-15: the default 1e-12 S across every
    # junction is a ~1 pA leak the devices do not have (2 mV/ms on 380 fF);
    # fast benches keep the default, which the kit's op needs at some corners
    # reltol 2e-4: at 1e-3 the bias diode node stalled ngspice ("timestep too
    # small") at some corners and Monte Carlo samples
    return "* $title\n.lib cornerMOShv.lib $m$sfx\n.lib cornerCAP.lib $k$sfx\n.temp [dict get $c temp]\n.option method=gear gmin=$gmin reltol=2e-4\n"
}
# supply, reference, biases (bench-only ideal sources into the cells' own
# diode devices) and the search phases of one cycle starting at t0
proc bench::supplies {Sl} {
    array set S $Sl
    set s "vdd vdd 0 $S(vdd_V)\nvref vref 0 $S(vref_V)\n"
    append s "ibp vbp 0 $S(fol_i_A)\nxdbp vbp vbp vdd vdd sg13_hv_pmos w=$S(src_w_um)u l=$S(src_l_um)u ng=1 m=1\n"
    append s "ibn vdd vbn $S(ota_itail_A)\nxdbn vbn vbn 0 0 sg13_hv_nmos w=$S(ota_tail_w_um)u l=$S(ota_tail_l_um)u ng=1 m=1\n"
    append s "vcn vcn 0 $S(bias_vcn_V)\nvcp vcp 0 $S(bias_vcp_V)\nvpre vpre 0 $S(bias_vpre_V)\n"

    return $s
}
# phase times (ns) from the sizes: precharge 1-9, rst falls 3 ns before the
# end of the sample phase, p1 1.5 ns before, the comparator pulse (3 ns)
# straddles it, p2 starts 3.5 ns after and lasts t_int
proc bench::phases {Sl} {
    array set S $Sl
    set ts [expr {$S(t_sample_s)*1e9}]; set ti [expr {$S(t_int_s)*1e9}]
    dict create pre0 1 pre1 9 rst [expr {$ts-3}] p1 [expr {$ts-1.5}] clk0 [expr {$ts-0.5}] \
        clk1 [expr {$ts+2.5}] p2a [expr {$ts+3.5}] p2b [expr {$ts+3.5+$ti}] end [expr {$ts+3.5+$ti}]
}
proc bench::pulse {name node v0 v1 t0 t1 {tr 0.5}} {
    # v0 before t0, v1 from t0 to t1, v0 after
    return "$name $node 0 pwl(0 $v0 ${t0}n $v0 [expr {$t0+$tr}]n $v1 ${t1}n $v1 [expr {$t1+$tr}]n $v0)\n"
}
proc bench::clocks {Sl} {
    array set S $Sl
    set p [bench::phases $Sl]; set V $S(vdd_V)
    set s ""
    append s [bench::pulse vrst rst $V 0 [dict get $p rst] 1e6]
    # precharge edges 2 ns: a realistic driver, and ngspice stalls on 0.5 ns ones
    append s [bench::pulse vpreb preb $V 0 [dict get $p pre0] [dict get $p pre1] 2.0]
    append s [bench::pulse vp1 p1 $V 0 [dict get $p p1] 1e6]
    append s [bench::pulse vp1b p1b 0 $V [dict get $p p1] 1e6]
    append s [bench::pulse vclk clk 0 $V [dict get $p clk0] [dict get $p clk1]]
    # latch strobe: late in the comparator pulse, once it has resolved
    append s [bench::pulse vstb stb 0 $V [expr {[dict get $p clk0]+1.5}] [dict get $p clk1]]
    append s [bench::pulse vp2 p2 0 $V [dict get $p p2a] [dict get $p p2b]]
    append s [bench::pulse vp2b p2b $V 0 [dict get $p p2a] [dict get $p p2b]]
    return $s
}
# identity of a deck's text; DIR/NAME.done holds it once ngspice has run that deck to its end
proc bench::deck_id {text} { package require md5; string tolower [md5::md5 -hex $text] }
proc bench::ran {dir n text} {
    set f [file join $dir $n.done]
    if {![file exists $f]} { return 0 }
    set h [open $f]; set id [string trim [read $h]]; close $h
    expr {$id eq [bench::deck_id $text]}
}
# run decks (dict name -> text) in dir, at most $jobs at a time; returns
# dict name -> log text. ngspice exits 0 on failure: callers check values.
proc bench::run {dir decks} {
    file mkdir $dir
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set f [open $init]; set t [read $f]; close $f
    set f [open [file join $dir .spiceinit] w]; puts $f $t; puts $f "set num_threads=1"; close $f
    set queue [dict keys $decks]; set running {}; set logs {}
    set ::bench::done {}
    while {[llength $queue] || [llength $running]} {
        while {[dict size $running] < $bench::jobs && [llength $queue]} {
            set n [lindex $queue 0]; set queue [lrange $queue 1 end]
            file delete [file join $dir $n.done]
            set f [open [file join $dir $n.cir] w]; puts $f [dict get $decks $n]; close $f
            # one folder per worker: this ngspice's cwd is dir/.run/<name>, its own (.spiceinit
            # included); no two decks running side by side share one (see below)
            set w [file join $dir .run $n]
            file delete -force $w; file mkdir $w
            set f [open [file join $w .spiceinit] w]; puts $f $t; puts $f "set num_threads=1"; close $f
            set ch [open "|sh -c {cd [list $w] && exec ngspice -b [list [file normalize [file join $dir $n.cir]]] 2>&1}" r]
            fconfigure $ch -blocking 0
            fileevent $ch readable [list bench::_read $ch $n]
            dict set running $n $ch
            set ::bench::buf($n) ""
        }
        vwait ::bench::done
        foreach n [dict keys $running] {
            if {$n in $::bench::done} {
                dict unset running $n; dict set logs $n $::bench::buf($n)
                # what the deck wrote (named after it: <name>.res ...) moves up into dir
                set w [file join $dir .run $n]
                foreach g [glob -nocomplain -types f -directory $w *] { file rename -force $g $dir }
                file delete -force $w
                set f [open [file join $dir $n.log] w]; puts -nonewline $f $::bench::buf($n); close $f
                # the run's identity: the deck it ran (reuse by content, never by file age)
                set f [open [file join $dir $n.done] w]; puts $f [bench::deck_id [dict get $decks $n]]; close $f
            }
        }
    }
    catch {file delete [file join $dir .run]}
    return $logs
}
proc bench::_read {ch n} {
    append ::bench::buf($n) [read $ch]
    if {[eof $ch]} { catch {close $ch}; lappend ::bench::done $n }
}
# "key value" lines echoed by a deck into a file -> list of rows
proc bench::rows {file} {
    if {![file exists $file]} {
        set log [file rootname $file].log; set tail ""
        if {[file exists $log]} { set f [open $log]; set tail [lrange [split [read $f] \n] end-6 end]; close $f }
        error "no results from ngspice: $file; log ends: [join $tail { | }]"
    }
    set f [open $file]; set rows {}
    foreach l [split [read $f] \n] { if {[llength $l]} { lappend rows $l } }
    close $f
    return $rows
}
# least-squares line through (x, y) pairs; returns {slope intercept maxdev}
proc bench::fit {xs ys} {
    set n [llength $xs]; set sx 0; set sy 0; set sxx 0; set sxy 0
    foreach x $xs y $ys { set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}] }
    # one x value only: no slope to fit, take 1 (figures then stay unscaled)
    if {abs($n*$sxx-$sx*$sx) < 1e-18} { set sl 1.0 } else { set sl [expr {($n*$sxy-$sx*$sy)/($n*$sxx-$sx*$sx)}] }
    set ic [expr {($sy-$sl*$sx)/$n}]
    set d 0; foreach x $xs y $ys { set d [expr {max($d, abs($y-$ic-$sl*$x))}] }
    list $sl $ic $d
}
# results label of a netlist kind with an optional planted fault
proc bench::tag {netlist fault} { expr {$fault eq "" ? $netlist : "${netlist}_$fault"} }
# common start of a bench: corner dict, DUT netlist file and results label
proc bench::prep {clabel netlist fault dir} {
    list [bench::corner $clabel] [bench::dut $netlist $fault $dir] [bench::tag $netlist $fault]
}

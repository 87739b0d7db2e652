# The comparison table of docs/architecture.md from the measured results:
# candidates B, C, C0 (results/proto, sizing/proto/run.tcl) and A, the element on
# main (results/protoA/cand_A.tcl, sizing/proto/cand_a.tcl), with the floor plan
# of each (packing calibrated on the drawn cells, sizing/packing_data.tcl) and
# the independent checks of the chosen candidate's figures against the hand
# analysis (sizing/v2_estimates.tcl). Writes markdown; exit 1 when an
# independent check fails or a figure is missing.
#   tclsh sizing/proto/table.tcl ?-results results/proto? ?-a results/protoA/cand_A.tcl?
#       ?-mc 40? ?-out FILE? ?-doc docs/architecture.md (the table between its markers)? ?-chosen C?
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root scripts results.tcl]
source [file join $here lib.tcl]
source [file join $here figs.tcl]
array set o [list -results results/proto -a results/protoA/cand_A.tcl -mc 40 -out "" -doc "" -chosen C \
    -corners {mos_tt.cap_typ.27 mos_ss.cap_wcs.85 mos_ff.cap_bcs.-40}]
foreach {k v} $argv { if {![info exists o($k)]} { puts stderr "table: unknown option $k"; exit 2 }; set o($k) $v }
namespace eval ::sz { variable size }
namespace eval ::sz [list source [file join $root sizing sizes.tcl]]
namespace eval ::pk { variable pack }
namespace eval ::pk [list source [file join $root sizing packing_data.tcl]]
namespace eval ::est { variable est }
namespace eval ::est [list source [file join $root sizing v2_estimates.tcl]]
namespace eval ::dv { variable dev }
namespace eval ::dv [list source [file join $root sizing devdata.tcl]]
set devfp {}
foreach x {n p} { foreach k {x0 px hy} { dict set devfp fp_${x}_$k [set ::dv::dev(fp_${x}_$k)] } }
set rp $::est::est(rowpack); set mp $::est::est(mimpack)
set bad 0; set checks {}
proc fig {cand corner name} {
    set f [results::path $::o(-results) proto_$cand schematic $corner]
    if {![file exists $f]} { return "" }
    set d [results::read $f]
    expr {[dict exists $d $name] ? [dict get $d $name] : ""}
}
# worst over the corners (max or min); "-" when none was measured
proc worst {cand name how} {
    set v ""
    foreach c $::o(-corners) {
        set x [fig $cand $c $name]
        if {$x eq ""} continue
        set v [expr {$v eq "" ? $x : ($how eq "max" ? max($v, $x) : min($v, $x))}]
    }
    return $v
}
proc f {x {fmt %.2f}} { expr {$x eq "" ? "-" : [format $fmt $x]} }
# candidate A: the project's own benches on main's element
array set fa {}
if {[file exists $o(-a)]} { namespace eval ::ca { variable fig }; namespace eval ::ca [list source $o(-a)]; array set fa [array get ::ca::fig] }
proc afig {name how} {
    set v ""
    foreach c $::o(-corners) {
        if {![info exists ::fa(A,$name,$c)]} continue
        set x $::fa(A,$name,$c)
        set v [expr {$v eq "" ? $x : ($how eq "max" ? max($v, $x) : min($v, $x))}]
    }
    return $v
}
proc amc {name} { set k A,$name,mc$::o(-mc).[lindex $::o(-corners) 0]; expr {[info exists ::fa($k)] ? $::fa($k) : ""} }

# floor plans: A from its drawn cells' device lists (slice + store), B C C0 from the prototype netlists
set fp(A) [proto::floorplan [expr {$::pk::pack(slice,outline_um2) + $::pk::pack(store,outline_um2)}] \
    [expr {$::pk::pack(slice,mim_um2) + $::pk::pack(store,mim_um2)}] $rp $mp]
set nd(A) [expr {$::pk::pack(slice,n_mos) + $::pk::pack(store,n_mos)}]
array set S [array get ::sz::size]
foreach c {B C C0} {
    set P [proto::params $c [array get S]]
    foreach k {vdd_V vref_V bias_vcn_V bias_vcp_V logic_n_w_um logic_p_w_um} { dict set P $k $S($k) }
    set net [proto::netlist $P]
    set fp($c) [proto::floorplan [proto::outline $net pel $devfp] [proto::mim $net pel] $rp $mp]
    set nd($c) [proto::ndev $net pel]
}
set mc mc$o(-mc).[lindex $o(-corners) 0]
# the WTA's share of a word's current, measured on main (word_current, the same WTA for
# every candidate): added to B, C and C0's current, which the prototype measures without it
proc wta {corner} {
    set f [results::path [file dirname $::o(-a)] word_current schematic $corner]
    if {![file exists $f]} { return "" }
    set d [results::read $f]
    expr {[dict exists $d i_wta_uA] ? [dict get $d i_wta_uA] : ""}
}
proc iword {cand} {
    set v ""
    foreach c $::o(-corners) {
        set x [fig $cand $c i_word_uA]; set w [wta $c]
        if {$x eq "" || $w eq ""} continue
        set v [expr {$v eq "" ? $x + $w : max($v, $x + $w)}]
    }
    return $v
}
set rows {}
lappend rows [list "NL, % FS (worst of 3 corners)" "<= 1" [f [afig nl_pct max]] [f [worst B nl_pct max]] [f [worst C nl_pct max]] [f [worst C0 nl_pct max]]]
lappend rows [list "asymmetry, mV (worst of 3 corners): all pairs / on the grid / 10 mV apart" "<= 5" [f [afig asym_mV max]] \
    "[f [worst B asym_mV max]] / [f [worst B asym_grid_mV max]] / [f [worst B asym_10mV_mV max]]" "[f [worst C asym_mV max]] / [f [worst C asym_grid_mV max]] / [f [worst C asym_10mV_mV max]]" "[f [worst C0 asym_mV max]] / [f [worst C0 asym_grid_mV max]] / [f [worst C0 asym_10mV_mV max]]"]
lappend rows [list "asymmetry, mV ($mc, worst sample): both / full scale / 10 mV apart" "<= 5" [f [amc asym_mV]] \
    "[f [fig B $mc asym_mV]] / [f [fig B $mc asym_fs_mV]] / [f [fig B $mc asym_10mV_mV]]" "[f [fig C $mc asym_mV]] / [f [fig C $mc asym_fs_mV]] / [f [fig C $mc asym_10mV_mV]]" "[f [fig C0 $mc asym_mV]] / [f [fig C0 $mc asym_fs_mV]] / [f [fig C0 $mc asym_10mV_mV]]"]
lappend rows [list "10 mV step, mV out (smallest, corners / MC)" ">= 10 resolved" "[f [afig step10_mV min]] / [f [amc step10_mV]]" \
    "[f [worst B step10_mV min]] / [f [fig B $mc step10_min_mV]]" "[f [worst C step10_mV min]] / [f [fig C $mc step10_min_mV]]" "[f [worst C0 step10_mV min]] / [f [fig C0 $mc step10_min_mV]]"]
lappend rows [list "word reading at L1 = 0, mV (largest, corners)" "-" [f [afig offset_mV max]] [f [worst B offset_mV max]] [f [worst C offset_mV max]] [f [worst C0 offset_mV max]]]
# A: word_l1 has no Monte Carlo form; its worst error over the CI patterns at the corners instead
set acell [expr {[amc l1_sigma_mV] ne "" ? "[f [amc l1_sigma_mV]] / - / [f [amc l1_err_mV]]" : "- / - / [f [afig l1_err_mV max]] (corners, no mismatch)"}]
lappend rows [list "word L1 error, mV ($mc; L1 0.08, 0.4, 1.2 V): sigma over the samples / mean / worst, the worst vector's" "sigma <= 3" $acell \
    "[f [fig B $mc l1_sigma_mV]] / [f [fig B $mc l1_mean_mV]] / [f [fig B $mc l1_err_mV]]" "[f [fig C $mc l1_sigma_mV]] / [f [fig C $mc l1_mean_mV]] / [f [fig C $mc l1_err_mV]]" "[f [fig C0 $mc l1_sigma_mV]] / [f [fig C0 $mc l1_mean_mV]] / [f [fig C0 $mc l1_err_mV]]"]
lappend rows [list "current per word, back-to-back, uA (worst corner and pattern; B, C, C0 with main's measured WTA share)" "<= 20 (limit 40)" [f [afig i_word_uA max] %.1f] [f [iword B] %.1f] [f [iword C] %.1f] [f [iword C0] %.1f]]
lappend rows [list "current per word, idle, uA (worst corner; B, C, C0 without the WTA)" "<= 20" [f [afig i_idle_uA max] %.1f] [f [worst B i_idle_uA max] %.1f] [f [worst C i_idle_uA max] %.1f] [f [worst C0 i_idle_uA max] %.1f]]
lappend rows [list "output still moving in the last 20 ns, mV (worst)" "-" "-" [f [worst B settle_mV max]] [f [worst C settle_mV max]] [f [worst C0 settle_mV max]]]
# A: its phases (sizes.tcl) with the same extracted WTA and overlap as element v2's budget
set tA [expr {($S(t_sample_s) + $S(t_int_s))*1e9 + 3.5 + 50.0 - 15.0}]
lappend rows [list "search: phases + the WTA's extracted 50 ns released 15 ns before the integrate phase ends, ns" "<= 200" [f $tA %.1f] [f $::est::est(t_search_ns) %.1f] [f $::est::est(t_search_ns) %.1f] [f $::est::est(t_search_ns) %.1f]]
proc absworst {cand name} { set v ""; foreach c $::o(-corners) { set x [fig $cand $c $name]; if {$x ne ""} { set v [expr {$v eq "" ? abs($x) : max($v, abs($x))}] } }; return $v }
lappend rows [list "exact-match word beside 7 words at L1 1.4 V: its reading, mV (largest magnitude, corners)" "< 5" "-" [f [absworst B exact_far_mV]] [f [absworst C exact_far_mV]] [f [absworst C0 exact_far_mV]]]
lappend rows [list "coupling: that reading minus the same word's beside 7 exact words, mV (worst corner)" "-" "-" [f [worst B couple_mV max]] [f [worst C couple_mV max]] [f [worst C0 couple_mV max]]]
lappend rows [list "devices per element" "-" $nd(A) $nd(B) $nd(C) $nd(C0)]
lappend rows [list "element, floor plan (row packing [format %.2f $rp], MiM [format %.2f $mp]), um2" "<= 1,200" [f $fp(A) %.0f] [f $fp(B) %.0f] [f $fp(C) %.0f] [f $fp(C0) %.0f]]

# independent checks of the chosen candidate (another method: the hand analysis)
proc indep {what meas ref lo hi} {
    if {$meas eq "" || $ref eq ""} { lappend ::checks "| $what | [f $meas %.4g] | [f $ref %.4g] | $lo..$hi | FAIL (missing) |"; incr ::bad; return }
    set r [expr {$meas/$ref}]
    set ok [proto::ratio_ok $meas $ref $lo $hi]
    if {!$ok} { incr ::bad }
    lappend ::checks "| $what | [format %.4g $meas] | [format %.4g $ref] | $lo..$hi (ratio [format %.3f $r]) | [expr {$ok ? "PASS" : "FAIL"}] |"
}
set ch $o(-chosen)
indep "gain at typical (transfer fit vs Af C/C3)" [fig $ch [lindex $o(-corners) 0] gain] $::est::est(gain) 0.9 1.1
set c0 [lindex $o(-corners) 0]
indep "current per word at typical, uA (supply average + WTA share vs charge count)" [expr {[fig $ch $c0 i_word_uA] eq "" || [wta $c0] eq "" ? "" : [fig $ch $c0 i_word_uA] + [wta $c0]}] $::est::est(i_word_uA) 0.7 1.4
indep "word L1 error sigma, mV ($mc vs mismatch budget)" [fig $ch $mc l1_sigma_mV] $::est::est(l1_sigma_mV) 0.5 2.0

set out "| figure | limit / budget | A (main) | B | C | C0 |\n|---|---|---|---|---|---|\n"
foreach r $rows { append out "| [join $r { | }] |\n" }
append out "\nIndependent checks of candidate $ch (measured against the hand analysis, sizing/v2_estimates.tcl):\n\n"
append out "| figure | measured | hand | ratio bounds | verdict |\n|---|---|---|---|---|\n[join $checks \n]\n"
if {$o(-out) ne ""} { set fo [open $o(-out) w]; puts -nonewline $fo $out; close $fo }
if {$o(-doc) ne ""} {
    set fi [open $o(-doc)]; set doc [read $fi]; close $fi
    set b "<!-- proto-table begin: generated by sizing/proto/table.tcl (make proto) -->"; set e "<!-- proto-table end -->"
    set i [string first $b $doc]; set j [string first $e $doc]
    if {$i < 0 || $j < $i} { puts stderr "table: no markers in $o(-doc)"; exit 2 }
    set doc "[string range $doc 0 [expr {$i + [string length $b] - 1}]]\n$out[string range $doc $j end]"
    set fo [open $o(-doc) w]; puts -nonewline $fo $doc; close $fo
}
puts $out
puts "table: [llength $checks] checks, $bad failed"
exit [expr {$bad > 0}]

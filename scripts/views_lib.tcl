# The cross-view criteria of scripts/compare_views.tcl as pure procs (tested just inside and
# just past their limits by scripts/edges.tcl): the same winner in both views (one-hot win
# lines, encoded address, valid) and per-word L1 within the tolerance (spec/spec.tcl
# conditions xview_l1_tol_mV) on the words inside the word's range; the WTA crossing margins
# within xview_wta_tol_mV.
namespace eval views {}
# names: patterns; XT, BH: pattern -> dict hi adr valid l1 (mV per word) or "" (no row);
# CS: pattern -> case dict (l1_mV: expected L1 per word); fitmax_mV: the word's range
# -> {nwinner_mismatch maxdiff_mV at nmissing lines maxdiff_beyond_mV nwords_in}
proc views::compare {names XT BH CS fitmax_mV} {
    set nw 0; set mx 0; set at ""; set miss 0; set lines {}; set mxo 0; set nin 0
    foreach n $names {
        set x [dict get $XT $n]; set b [dict get $BH $n]
        if {$x eq "" || $b eq ""} { incr miss; lappend lines [list $n missing]; continue }
        set same [expr {[dict get $x hi] eq [dict get $b hi] && [dict get $x adr] == [dict get $b adr] && [dict get $x valid] == [dict get $b valid]}]
        if {!$same} { incr nw }
        set dl {}; set pm 0
        foreach lx [dict get $x l1] lb [dict get $b l1] e [dict get [dict get $CS $n] l1_mV] {
            set d [expr {$lb - $lx}]
            if {$e <= $fitmax_mV + 1e-6} {
                incr nin; lappend dl $d
                if {abs($d) > $pm} { set pm [expr {abs($d)}] }
            } else {
                lappend dl "($d)"
                set mxo [expr {max($mxo, abs($d))}]
            }
        }
        if {$pm > $mx} { set mx $pm; set at $n }
        lappend lines [list $n $same $pm $dl]
    }
    list $nw $mx $at $miss $lines $mxo $nin
}
# the two array criteria: {winner_ok l1_ok}
proc views::verdict {nw mx miss tol_mV} {
    list [expr {$miss == 0 && $nw == 0}] [expr {$miss == 0 && $mx <= $tol_mV}]
}
# the WTA criterion: every case crossed in both views, within tol_mV
proc views::wta_ok {wmx wbad tol_mV} { expr {$wbad == 0 && $wmx <= $tol_mV} }

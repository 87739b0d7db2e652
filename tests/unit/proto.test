# Element v2 prototypes (sizing/proto/figs.tcl): the figures computed from a deck's rows.
# Synthetic rows of an ideal cell, then planted faults just past what each figure must see.
package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source $root/sizing/proto/figs.tcl
proc near {a b {tol 1e-6}} { expr {abs($a - $b) <= $tol*max(1.0, abs($b))} }

# rows of the transfer decks for a cell out = f(va, vb) (V), reset level 1.2 V
proc tdecks {f} {
    set decks {}
    foreach {vb vas} [proto::transfer_plan] {
        set rows [list [list 0 W 0 2.0 2.0 $vb $vb 2.0 2.0 0.9 0.9 2.0 2.0 0.9 0.9 2.0 2.0 0.9 0.9]]
        set k 1
        foreach va $vas {
            set o [$f $va $vb]
            lappend rows [list 0 S $k 1e-5 0 1.2 [expr {1.2 + $o}] [expr {1.2 + $o}] [expr {1.2 + $o}]]
            incr k
        }
        lappend decks $vb $vas $rows
    }
    return $decks
}
proc ideal {va vb} { expr {0.95*abs($va - $vb) + 0.004} }
# 5.01 mV (input-referred) more where va > vb on the pairs 10 mV apart (off the grid: the fitted gain stays 0.95)
proc asym501 {va vb} { expr {[ideal $va $vb] + ($va > $vb && abs(abs($va-$vb)-0.01) < 1e-9 ? 0.95*0.00501 : 0)} }
proc gain2 {va vb} { expr {2*[ideal $va $vb]} }
proc knee {va vb} { set d [expr {abs($va-$vb)}]; expr {0.95*$d - 0.05*$d*$d} }
proc dead {va vb} { set d [expr {abs($va-$vb)}]; expr {$d < 0.015 ? 0.0 : 0.95*$d} }
proc inverted {va vb} { expr {-[ideal $va $vb]} }

test transfer-ideal {ideal cell: gain 0.95, no NL, no asymmetry, 10 mV step, offset 4 mV} -body {
    set f [proto::transfer_calc [tdecks ideal]]
    list [near [dict get $f gain] 0.95] [expr {[dict get $f nl_pct] < 1e-9}] [expr {[dict get $f asym_mV] < 1e-9}] \
        [near [dict get $f step10_mV] 10.0 1e-6] [near [dict get $f offset_mV] 4.0 1e-6]
} -result {1 1 1 1 1}
test transfer-asym-just-past {5.01 mV more for va > vb reads 5.01 mV (> the 5 mV limit)} -body {
    format %.2f [dict get [proto::transfer_calc [tdecks asym501]] asym_mV]
} -result 5.01
test transfer-gain-factor-2 {a gain of 2 reads 2, not 1} -body {
    format %.2f [dict get [proto::transfer_calc [tdecks gain2]] gain]
} -result 1.90
test transfer-nl {a quadratic term 0.05 d^2: best line over the grid, max deviation / (g 1.2 V)} -body {
    # the same fit over every pair of the 5 x 5 grid, enumerated here
    set xs {}; set ys {}
    foreach a {0.3 0.6 0.9 1.2 1.5} { foreach b {0.3 0.6 0.9 1.2 1.5} { lappend xs [expr {abs($a-$b)}]; lappend ys [knee $a $b] } }
    lassign [proto::fit $xs $ys] g ic dev
    set want [expr {100.0*$dev/($g*1.2)}]
    near [dict get [proto::transfer_calc [tdecks knee]] nl_pct] $want 1e-9
} -result 1
test transfer-dead-zone {a cell dead below 15 mV: the 10 mV step reads 0, not 10} -body {
    format %.2f [dict get [proto::transfer_calc [tdecks dead]] step10_mV]
} -result 0.00
test transfer-inverted {an inverted output is an error, not a figure} -body {
    proto::transfer_calc [tdecks inverted]
} -returnCodes error -match glob -result {*gain*<= 0*}
test transfer-missing {a missing search is an error} -body {
    set d [tdecks ideal]
    lset d 2 [lrange [lindex $d 2] 0 end-1]
    proto::transfer_calc $d
} -returnCodes error -match glob -result {*searches*}
test transfer-nan {a failed measurement is an error} -body {
    set d [tdecks ideal]
    lset d 2 1 6 {}
    proto::transfer_calc $d
} -returnCodes error -match glob -result {*not a number*}

# current: three searches per pattern, the last averaged; idle on the first
proc crows {i d {idle ""}} {
    set r [list [list 0 S 0 9 9 1 1 1] [list 0 S 1 9 9 1 1 1] [list 0 S 2 $i $d 1 1 1]]
    if {$idle ne ""} { lappend r [list 0 I 3 $idle 0] }
    return $r
}
test current-worst {the worst pattern, not the best (min for max), drivers and bias share counted} -body {
    set f [proto::current_calc [list [crows 20e-6 2e-6 5e-6] [crows 30e-6 3e-6]] 1e-6]
    list [format %.1f [dict get $f i_word_uA]] [format %.1f [dict get $f i_idle_uA]] [format %.1f [dict get $f i_drv_uA]]
} -result {34.0 6.0 3.0}
test current-no-idle {no idle row is an error} -body {
    proto::current_calc [list [crows 20e-6 2e-6]] 0
} -returnCodes error -match glob -result {*no idle*}

# coupling
test coupling {the exact word reads 4 mV beside far words, 1 mV beside exact ones (gain 0.5 -> input-referred): reading 4, coupling 3} -body {
    set far [list [list 0 S 0 0 0 1.2 1.202 1.2 1.202]]
    set same [list [list 0 S 0 0 0 1.2 1.2005 1.2 1.2005]]
    set f [proto::coupling_calc $far $same 0.5]
    list [format %.2f [dict get $f exact_far_mV]] [format %.2f [dict get $f couple_mV]]
} -result {4.00 3.00}

# Monte Carlo: rows of 2 samples, L1 errors known
proc mcrows {g errs} {
    set rows {}
    foreach s {0 1} e $errs {
        set o {}
        # fs1 z1 fs2 z2 n1 z3 n2 z4: full scale 1.2 V each way, 10 mV each way, |d| = 0 readings 0
        foreach v {1.2 0 1.2 0 0.01 0 0.01 0} { lappend o $v }
        set w0 0.002
        lappend o $w0
        foreach v [lrange $proto::mcsearch 1 end] { lappend o [expr {$w0 + [proto::l1 $v $proto::mcword] + $e}] }
        set k 0
        foreach x $o { lappend rows [list $s S $k 0 0 1.2 [expr {1.2 + $g*$x}] 1.2]; incr k }
    }
    return $rows
}
test mc-l1 {L1 error +1 mV in one sample, -1 mV in the other on every vector: mean 0, sigma sqrt(2) mV (per vector), worst 1 mV} -body {
    set f [proto::mc_calc [mcrows 0.9 {0.001 -0.001}] 0.9]
    list [format %.3f [expr {abs([dict get $f l1_mean_mV])}]] [format %.4f [dict get $f l1_sigma_mV]] [format %.3f [dict get $f l1_err_mV]] \
        [format %.3f [dict get $f asym_mV]] [format %.3f [dict get $f step10_min_mV]] [dict get $f samples]
} -result [list 0.000 [format %.4f [expr {sqrt(2.0)}]] 1.000 0.000 10.000 2]
test mc-l1-systematic {an error the same in every sample (+2 mV) is the mean, not the sigma} -body {
    set f [proto::mc_calc [mcrows 0.9 {0.002 0.002}] 0.9]
    list [format %.3f [dict get $f l1_mean_mV]] [format %.3f [dict get $f l1_sigma_mV]]
} -result {2.000 0.000}
test mc-asym-zero-level {a zero reading that differs with the level is not asymmetry: 3 mV more at |d| = 0 one way, asym 0} -body {
    set rows [mcrows 1.0 {0 0}]
    lset rows 1 6 [expr {[lindex $rows 1 6] + 0.003}]
    format %.2f [dict get [proto::mc_calc $rows 1.0] asym_mV]
} -result 0.00
test mc-asym-just-past {one sample's full-scale reading 5.01 mV high one way: asym 5.01 mV} -body {
    set rows [mcrows 1.0 {0 0}]
    lset rows 0 6 [expr {[lindex $rows 0 6] + 0.00501}]
    format %.2f [dict get [proto::mc_calc $rows 1.0] asym_mV]
} -result 5.01
test mc-short {a sample with a missing search is an error} -body {
    proto::mc_calc [lrange [mcrows 1.0 {0 0}] 0 end-1] 1.0
} -returnCodes error -match glob -result {*of 12 searches*}

# the gates of proto-ci and the table's independent checks, just inside and just past
test ratio-bounds {0.9..1.1: 0.9 and 1.1 pass, 0.8999 and 1.1001 fail, a factor 2 fails, missing fails} -body {
    list [proto::ratio_ok 0.9 1.0 0.9 1.1] [proto::ratio_ok 1.1 1.0 0.9 1.1] [proto::ratio_ok 0.8999 1.0 0.9 1.1] \
        [proto::ratio_ok 1.1001 1.0 0.9 1.1] [proto::ratio_ok 2.0 1.0 0.9 1.1] [proto::ratio_ok "" 1.0 0.9 1.1] [proto::ratio_ok 1.0 0 0.9 1.1]
} -result {1 1 0 0 0 0 0}
test fault-caught {a planted fault is caught only above the limit: 5.01 yes, 5.0 no, missing no} -body {
    list [proto::caught 5.01 5.0] [proto::caught 5.0 5.0] [proto::caught 4.99 5.0] [proto::caught "" 5.0]
} -result {1 0 0 0}

cleanupTests

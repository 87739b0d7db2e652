# make fit: parameters of the behavioural view (va/store.va, va/absdiff.va) fitted from
# the transistor (schematic) benches. Nothing fitted is typed anywhere: every value in
# the params files comes from a bench row read here, or from sizing/sizes.tcl and
# spec/spec.tcl (named as such in docs/fit.md).
#
#   tclsh scripts/fit.tcl ?-work build/simfit? ?-results results/fit? ?-out va?
#       ?-doc docs/fit.md? ?-nominal mos_tt.cap_typ.27?
#       ?-corners "mos_ss.cap_wcs.85 mos_ff.cap_bcs.-40"? ?-temps "-40 27 85"?
#       ?-charwork build/fit? ?-rerun 0|1? ?-jobs 6?
#
# Inputs (run first, see docs/fit.md):
#   <work>/absdiff_transfer/schematic/*.cir/.res   scripts/run_bench.tcl -bench absdiff_transfer
#   <work>/store_droop/schematic/droop_*.cir/.res  scripts/run_bench.tcl -bench store_droop
#   <results>/absdiff_*.schematic.<corner>.res     the same runs' figures (cross-checks)
# Own transistor decks (cached under -charwork, -rerun 1 redoes them), at the nominal corner:
#   store tracking (on-conductance, hold capacitance) and the absdiff validity sweep
#   (operand above 1.5 V, the same bench deck as absdiff_transfer).
# Outputs: <out>/params.inc (nominal corner, store over -temps), <out>/params_<corner>.inc,
#   <doc> (the report).
package require math::statistics
source [file join [file dirname [info script]] bench_lib.tcl]
source [file join $::root scripts va_lib.tcl]
source [file join $::root scripts spec_check.tcl]
namespace eval tb {}
source [file join $::root xschem tb absdiff.tcl]
source [file join $::root xschem tb wta.tcl]
source [file join $::root xschem tb word.tcl]

array set o {-work build/simfit -results results/fit -out va -doc docs/fit.md -nominal mos_tt.cap_typ.27
             -corners "mos_ss.cap_wcs.85 mos_ff.cap_bcs.-40" -temps "-40 27 85" -charwork build/fit -rerun 0 -jobs 6}
foreach {k v} $argv {
    if {![info exists o($k)]} { puts stderr "fit: unknown option $k"; exit 2 }
    set o($k) $v
}
set bench::jobs $o(-jobs)
array set S [bench::sizes]
foreach row [spec_check::load_spec [file join $::root spec spec.tcl]] {
    foreach ch [dict get $row checks] { set LIM([lindex $ch 0]) [lindex $ch 2] }
}
set adir [file join $o(-work) absdiff_transfer schematic]
set sdir [file join $o(-work) store_droop schematic]
set nomT [dict get [bench::corner $o(-nominal)] temp]
lassign [split $o(-nominal) .] nmos ncap
proc fmt {x} { format %.6g $x }
set doc {}   ;# report lines
set P [dict create]  ;# corner -> param -> {value source residual}
proc setp {c name value src res} { dict set ::P $c $name [list $value $src $res] }

# ---- structural constants, derived (not fitted) ------------------------------------
# smooth switch threshold at VDD/2, transition width 1/66 of VDD (= 50 mV at 3.3 V);
# sampling/integration time constants 1/20 of the phase (the sizing's settling rule)
set vdd $S(vdd_V)
set derived [dict create \
    km_sw_th   [list [expr {$vdd/2}] "sizes.tcl vdd_V / 2"] \
    km_sw_s    [list [expr {$vdd/66.0}] "sizes.tcl vdd_V / 66"] \
    km_ad_tau_s [list [expr {$S(t_sample_s)/20}] "sizes.tcl t_sample_s / 20"] \
    km_ad_tau_i [list [expr {$S(t_int_s)/20}] "sizes.tcl t_int_s / 20"] \
    km_ad_vclip_w [list [expr {$S(vdd_V)/1650.0}] "sizes.tcl vdd_V / 1650 (2 mV): soft-clip width"]]
# operand mid-level: centre of the spec range
set vmid [expr {($LIM(range_lo) + $LIM(range_hi))/2}]
dict set derived km_ad_vmid [list $vmid "spec.tcl (range_lo + range_hi) / 2"]

# ---- absdiff transfer: least squares per corner ----------------------------------------
set terms $va::absdiff_terms
set termdoc {off "offset, V" gain "x abs(d)" k2 "x abs(d)^2, 1/V" k3 "x abs(d)^3, 1/V2" km "x m*abs(d), 1/V" kmm "x m^2, 1/V" kma "x d, asymmetry"}
set corners [concat [list $o(-nominal)] $o(-corners)]
foreach c $corners {
    set rows [va::absdiff_rows $adir $c]
    set npts [llength [tb::absdiff_points transfer 7]]
    if {[llength $rows] != $npts} { error "absdiff_transfer $c: [llength $rows] rows under $adir, the bench has $npts points" }
    # cross-check: the bench's own figures from these rows equal its results file
    set rf [results::read [results::path $o(-results) absdiff_transfer schematic $c]]
    set bf [tb::transfer_figs [lmap r $rows { lassign $r a b y; list 0 $a $b $y }]]
    if {abs([dict get $bf gain] - [dict get $rf gain]) > 1e-9} {
        error "absdiff $c: rows give gain [dict get $bf gain], results file [dict get $rf gain]: rows and results are from different runs"
    }
    set A {}; set ys {}
    foreach r $rows { lassign $r a b y; lappend A [va::absdiff_basis $a $b $vmid]; lappend ys $y }
    lassign [va::lsq $A $ys] coef mx rms
    set g [lindex $coef 1]
    # leave-one-out: each point predicted by the fit of the others (generalisation off the grid)
    set loo 0
    for {set i 0} {$i < [llength $ys]} {incr i} {
        lassign [va::lsq [lreplace $A $i $i] [lreplace $ys $i $i]] ci
        set p 0; foreach x [lindex $A $i] k $ci { set p [expr {$p + $x*$k}] }
        set loo [expr {max($loo, abs([lindex $ys $i] - $p))}]
    }
    foreach t $terms k $coef { setp $c km_ad_$t $k "absdiff_transfer $c ([llength $rows] points)" "" }
    dict set FIT $c [dict create max_mV [expr {$mx*1e3/$g}] rms_mV [expr {$rms*1e3/$g}] loo_mV [expr {$loo*1e3/$g}] n [llength $rows] \
        line_gain [dict get $rf gain] line_off_mV [dict get $rf offset_mV] nl_pct [dict get $rf nl_pct]]
}

# ---- validity limit: the same bench deck, one operand above the range --------------------
# Points (v, lo) for v from range_hi up in 50 mV steps: the operand at which the
# transistor output leaves the fitted model by more than the NL limit (% of FS, spec)
# is where the cell stops being valid; vmax = the last operand inside.
set vwork [file join $o(-charwork) validity]
set vfile [file join $vwork rows.tcl]
set lo $LIM(range_lo)
set vpts {}
for {set v $LIM(range_hi)} {$v <= $vdd - 0.8 + 1e-9} {set v [expr {$v + 0.05}]} { lappend vpts [list [format %.3f $v] $lo] [list $lo [format %.3f $v]] }
if {$o(-rerun) || ![file exists $vfile]} {
    puts "fit: validity sweep at $o(-nominal) ([llength $vpts] points, transistor)"
    file mkdir $vwork
    set dut [bench::dut schematic "" $vwork]
    set vrows [tb::absdiff_run [array get S] $o(-nominal) $dut $vpts $vwork 0 0]
    set fh [open $vfile w]; puts $fh [list set vrows $vrows]; close $fh
} else { source $vfile }
set tol [expr {$LIM(nl_pct)/100.0 * [dict get $FIT $o(-nominal) line_gain] * ($LIM(range_hi)-$LIM(range_lo))}]
set coefN [lmap t $terms { lindex [dict get $P $o(-nominal) km_ad_$t] 0 }]
set vmax $LIM(range_hi); set vtab {}; set inside 1
foreach v [lsort -real -unique [lmap r $vrows { expr {max([lindex $r 1],[lindex $r 2])} }]] {
    set err 0
    foreach r $vrows {
        lassign $r - a b y
        if {abs(max($a,$b) - $v) > 1e-9} continue
        set p 0; foreach x [va::absdiff_basis $a $b $vmid] k $coefN { set p [expr {$p + $x*$k}] }
        set err [expr {max($err, abs($y - $p))}]
    }
    lappend vtab [list $v $err]
    if {$inside && $err <= $tol} { set vmax $v } else { set inside 0 }
}
foreach c $corners { setp $c km_ad_vmax $vmax "validity sweep at $o(-nominal) (absdiff bench deck)" "" }

# ---- store: tracking (own deck), pedestal and droop (store_droop rows) -------------------
# tracking deck at the nominal corner: three stores loaded by a slice (as store_droop),
# we high; wl at v-0.1 then a 0.1 V step to v at 300 ns. tau: 63 % crossing;
# hold capacitance: charge drawn from wl over the step / 0.1 V. g = C/tau.
set cwork [file join $o(-charwork) track]
set cfile [file join $cwork rows.tcl]
set levels {0.3 0.9 1.5}
if {$o(-rerun) || ![file exists $cfile]} {
    puts "fit: store tracking deck at $o(-nominal) (transistor)"
    file mkdir $cwork
    lassign [bench::prep $o(-nominal) schematic "" $cwork] cc dut
    set d [bench::header $cc "store tracking (fit)"]
    append d ".include $dut\n" [bench::supplies [array get S]]
    append d "vp1 p1 0 0\nvp1b p1b 0 $vdd\nvp2 p2 0 0\nvp2b p2b 0 $vdd\nvpreb preb 0 $vdd\nvclk clk 0 0\nvstb stb 0 0\nvva va 0 0.9\n"
    append d [bench::pulse vwe we 0 $vdd 10 1000] "xwi we web vdd 0 inv\n"
    set i 0
    foreach v $levels {
        append d "vwl$i wl$i 0 pwl(0 [expr {$v-0.1}] 300n [expr {$v-0.1}] 300.1n $v)\n"
        append d "xst$i wl$i we web vs$i 0 store\n"
        append d "xsl$i va vs$i vref vref p1 p1b p2 p2b preb clk stb vbp vbn vpre vdd 0 slice\n"
        incr i
    }
    append d ".control\nset num_threads=1\nset noaskquit\ntran 0.1n 900n 0 1n uic\n"
    set i 0
    foreach v $levels {
        append d "meas tran v0$i find v(vs$i) at=299n\nmeas tran v1$i find v(vs$i) at=899n\n"
        append d "meas tran t$i when v(vs$i)=[expr {$v - 0.1*exp(-1)}] rise=1 from=300n\n"
        append d "meas tran q$i integ i(vwl$i) from=299n to=899n\n"
        append d "echo \"$v \$&v0$i \$&v1$i \$&t$i \$&q$i\" >> track.res\n"
        incr i
    }
    append d "quit\n.endc\n.end\n"
    file delete [file join $cwork track.res]
    bench::run $cwork [dict create track $d]
    set trows [bench::rows [file join $cwork track.res]]
    set fh [open $cfile w]; puts $fh [list set trows $trows]; close $fh
} else { source $cfile }
set A {}; set ys {}; set cs {}; set ttab {}
foreach r $trows {
    lassign $r v v0 v1 t q
    foreach x $r { if {![string is double -strict $x]} { error "store tracking: bad row '$r'" } }
    set C [expr {abs($q)/($v1-$v0)}]
    set tau [expr {$t - 300.05e-9}]
    lappend cs $C
    lappend A [list 1.0 $v]; lappend ys [expr {$C/$tau}]
    lappend ttab [list $v $C $tau]
}
set chold [math::statistics::mean $cs]
# conductance vs level, with the mean capacitance
set ys [lmap r $ttab { lassign $r v C tau; expr {$chold/$tau} }]
lassign [va::lsq $A $ys] gc gmx
set trackres [expr {$gmx / [math::statistics::mean $ys]}]

# pedestal and droop rate, linear in the stored value, per temperature (tt) and per corner
proc store_fit {dir c} {
    lassign [va::store_rows $dir $c] th te rows
    set A {}; set yp {}; set yr {}
    foreach r $rows { lassign $r v h e; lappend A [list 1.0 $v]; lappend yp [expr {$h-$v}]; lappend yr [expr {($e-$h)/($te-$th)}] }
    lassign [va::lsq $A $yp] pc pmx
    lassign [va::lsq $A $yr] rc rmx
    set worst 0
    foreach r $rows { lassign $r v h e; set worst [expr {max($worst, abs($e-$v))}] }
    dict create p0 [lindex $pc 0] p1 [lindex $pc 1] pres_mV [expr {$pmx*1e3}] \
        r0 [lindex $rc 0] r1 [lindex $rc 1] rres_mV [expr {$rmx*($te-$th)*1e3}] rows $rows th $th te $te droop_mV [expr {$worst*1e3}]
}
set tlist [lsort -integer $o(-temps)]
if {[llength $tlist] != 3} { error "-temps: three temperatures (the model's table)" }
foreach T $tlist {
    set c $nmos.$ncap.$T
    dict set SF $c [store_fit $sdir $c]
}
foreach c $o(-corners) { if {![dict exists $SF $c]} { dict set SF $c [store_fit $sdir $c] } }
# nominal: the temperature table; other corners: their own fit, flat in temperature
foreach c $corners {
    setp $c km_st_c_hold $chold "store tracking deck at $o(-nominal) (charge/step, mean of 3 levels)" ""
    setp $c km_st_g0 [lindex $gc 0] "store tracking deck at $o(-nominal) (C/tau vs level)" ""
    setp $c km_st_g1 [lindex $gc 1] "store tracking deck at $o(-nominal)" ""
    setp $c km_st_vlo [tcl::mathfunc::min {*}$levels] "store tracking deck: lowest level (conductance clamp)" ""
    setp $c km_st_vhi [tcl::mathfunc::max {*}$levels] "store tracking deck: highest level (conductance clamp)" ""
    set k 1
    foreach T $tlist {
        set sc [expr {$c eq $o(-nominal) ? "$nmos.$ncap.$T" : $c}]
        set f [dict get $SF $sc]
        setp $c km_st_t$k [expr {$c eq $o(-nominal) ? $T : [dict get [bench::corner $c] temp] + ($k-2)}] "temperature table" ""
        foreach n {p0 p1 r0 r1} { setp $c km_st_${n}_$k [dict get $f $n] "store_droop $sc" "" }
        incr k
    }
}

# ---- word (km_word): own transistor decks, a word_l1 with its four stores ---------------
# The array's word sees its stored operands on the storage nodes (Cs + the follower gate),
# which the search phases kick; the word_l1 bench drives them from ideal sources. So the word
# is fitted from its own decks at the nominal corner: four transistor `store` cells preset
# by .ic (as bench search_timing presets the array, write line parked, we low), a transistor
# word_l1, the bench's phases and supplies, one search; one deck per point (an .ic cannot be
# altered in a loop). Points: a fixed-seed set over the operand range, independent of the
# test patterns (tests/cases): exact matches, near matches and L1 up to word_fit_max.
# Measured: out at the end of integration minus out before the reset release (the bench's
# definition). Model: each stored operand seen as b + kb0 + kb1*(b - vmid) (kick), each
# element the km_absdiff basis in (a, b'), one word offset; kb0, kb1 by a grid search, the
# rest by least squares at each grid point.
set wwork [file join $o(-charwork) wordst]
set wfile [file join $wwork rows.tcl]
expr {srand(6)}
set wpts {}
set rlo $LIM(range_lo); set rhi $LIM(range_hi)
proc rnd {lo hi} { expr {$lo + ($hi-$lo)*rand()} }
proc q1 {x} { expr {round($x*1000)/1000.0} }
for {set k 0} {$k < 56} {incr k} {
    # target L1: 8 exact matches, 8 near ones, 32 spread to word_fit_max, 8 beyond (ceiling)
    set tl [expr {$k < 8 ? 0.0 : ($k < 16 ? [rnd 0.005 0.08] : ($k < 48 ? [rnd 0.08 $tb::word_fit_max] : [rnd 1.3 3.6]))}]
    set a {}; set b {}
    set w {}; for {set i 0} {$i < 4} {incr i} { lappend w [rnd 0.05 1.0] }
    set ws [expr {[lindex $w 0]+[lindex $w 1]+[lindex $w 2]+[lindex $w 3]}]
    foreach wi $w {
        set d [expr {min(1.15, $tl*$wi/$ws)*(rand() < 0.5 ? -1 : 1)}]
        set x [rnd [expr {max($rlo, $rlo - $d)}] [expr {min($rhi, $rhi - $d)}]]
        lappend a [q1 $x]; lappend b [q1 [expr {$x + $d}]]
    }
    lappend wpts [list $a $b]
}
if {$o(-rerun) || ![file exists $wfile]} {
    puts "fit: word-with-stores decks at $o(-nominal) ([llength $wpts] points, transistor, $o(-jobs) at a time)"
    file mkdir $wwork
    lassign [bench::prep $o(-nominal) schematic "" $wwork] cc dut
    set ph [bench::phases [array get S]]
    # retry: as the word bench (tb::word_deck), tighter reltol, then trap + 1 pS to ground
    proc wdeck {cc dut ph a b k retry} {
        global S
        set d [bench::header $cc "word with stores (fit), point $k"]
        if {$retry == 1} { append d ".option reltol=5e-5\n" }
        if {$retry == 2} { append d ".option reltol=5e-5 method=trap rshunt=1e12\n" }
        append d ".include $dut\n" [bench::supplies [array get S]] [bench::clocks [array get S]]
        append d "vwe we 0 0\nxwi we web vdd 0 inv\n"
        for {set i 0} {$i < 4} {incr i} {
            append d "vs$i s$i 0 [lindex $a $i]\nvwl$i wl$i 0 $S(park_V)\nxst$i wl$i we web m$i 0 store\n.ic v(m$i)=[lindex $b $i]\n"
        }
        append d "xd s0 s1 s2 s3 m0 m1 m2 m3 out vref p1 p1b p2 p2b preb clk stb rst vbp vpre vbn vcn vcp vdd 0 word_l1\n"
        append d ".control\nset num_threads=1\nset noaskquit\ntran 0.1n [format %.2f [dict get $ph end]]n\n"
        append d "meas tran o0 find v(out) at=[format %.2f [expr {[dict get $ph rst]-0.5}]]n\n"
        append d "meas tran o1 find v(out) at=[format %.2f [expr {[dict get $ph end]-0.3}]]n\n"
        append d "echo \"$k \$&o0 \$&o1\" > w$k.res\nquit\n.endc\n.end\n"
        return $d
    }
    proc wrow {dir k} {
        set f [file join $dir w$k.res]
        if {![file exists $f]} { return "" }
        set r [lindex [bench::rows $f] 0]
        if {[llength $r] != 3} { return "" }
        foreach x $r { if {![string is double -strict $x]} { return "" } }
        return $r
    }
    set todo {}
    for {set k 0} {$k < [llength $wpts]} {incr k} { lappend todo $k }
    foreach retry {0 1 2} {
        set decks {}
        foreach k $todo {
            lassign [lindex $wpts $k] a b
            set d [wdeck $cc $dut $ph $a $b $k $retry]
            # a first-pass deck already run with this exact text keeps its row
            if {$retry == 0 && [wrow $wwork $k] ne "" && [bench::ran $wwork w$k $d]} continue
            file delete [file join $wwork w$k.res]
            dict set decks w$k $d
        }
        if {[llength $todo]} { bench::run $wwork $decks }
        set todo [lmap k $todo { if {[wrow $wwork $k] ne ""} continue; set k }]
        if {[llength $todo] && $retry < 2} { puts "fit: word-with-stores: [llength $todo] point(s) retried (level [expr {$retry+1}])" }
    }
    if {[llength $todo]} { error "word-with-stores points $todo failed three times (see $wwork/w*.log)" }
    set wrows {}
    for {set k 0} {$k < [llength $wpts]} {incr k} {
        set r [wrow $wwork $k]
        lappend wrows [concat [lindex $wpts $k] [expr {[lindex $r 2] - [lindex $r 1]}]]
    }
    set fh [open $wfile w]; puts $fh [list set wrows $wrows]; close $fh
} else { source $wfile }
if {[llength $wrows] != [llength $wpts] || [lrange [lindex $wrows end] 0 1] ne [lindex $wpts end]} {
    error "$wfile: cached rows are not this script's points (rerun with -rerun 1)"
}
# rows inside the word's range (exact L1 <= word_fit_max) for the fit; the rest: ceiling
proc l1of {a b} { set s 0; foreach x $a y $b { set s [expr {$s + abs($x-$y)}] }; return $s }
set wall $wrows
set wrows [lmap r $wall { if {[l1of [lindex $r 0] [lindex $r 1]] > $tb::word_fit_max + 1e-9} continue; set r }]
set wbeyond [lmap r $wall { if {[l1of [lindex $r 0] [lindex $r 1]] <= $tb::word_fit_max + 1e-9} continue; set r }]
# the word terms' clamp: the fitted range plus 25 % (beyond it the cubic in S would turn over)
set wsmax [expr {1.25*$tb::word_fit_max}]
dict set derived km_wd_smax [list $wsmax "xschem/tb/word.tcl word_fit_max x 1.25: clamp of the word terms' L1 sum"]
proc kicked {b kb0 kb1 vmid} { lmap x $b { expr {$x + $kb0 + $kb1*($x - $vmid)} } }
proc word_lsq {rows kb0 kb1 vmid} {
    set A {}; set ys {}
    foreach r $rows { lassign $r a b y; lappend A [va::word_basis $a [kicked $b $kb0 $kb1 $vmid] $vmid $::wsmax]; lappend ys $y }
    va::lsq $A $ys
}
set best ""
for {set i -40} {$i <= 40} {incr i} {
    for {set j -10} {$j <= 10} {incr j} {
        set kb0 [expr {$i*0.0005}]; set kb1 [expr {$j*0.002}]
        lassign [word_lsq $wrows $kb0 $kb1 $vmid] cf mx rms
        if {$best eq "" || $rms < [lindex $best 3]} { set best [list $kb0 $kb1 $mx $rms $cf] }
    }
}
lassign $best kb0 kb1 wmx wrms wcoef
# refine around the best grid point
set st0 0.0005; set st1 0.002
for {set it 0} {$it < 3} {incr it} {
    set st0 [expr {$st0/5}]; set st1 [expr {$st1/5}]
    lassign $best c0 c1
    for {set i -5} {$i <= 5} {incr i} {
        for {set j -5} {$j <= 5} {incr j} {
            set kb0 [expr {$c0 + $i*$st0}]; set kb1 [expr {$c1 + $j*$st1}]
            lassign [word_lsq $wrows $kb0 $kb1 $vmid] cf mx rms
            if {$rms < [lindex $best 3]} { set best [list $kb0 $kb1 $mx $rms $cf] }
        }
    }
}
lassign $best kb0 kb1 wmx wrms wcoef
set wg [lindex $wcoef 1]
# leave-one-out at the fitted kick
set wloo 0
for {set i 0} {$i < [llength $wrows]} {incr i} {
    lassign [word_lsq [lreplace $wrows $i $i] $kb0 $kb1 $vmid] ci
    lassign [lindex $wrows $i] a b y
    set p 0; foreach x [va::word_basis $a [kicked $b $kb0 $kb1 $vmid] $vmid $wsmax] k $ci { set p [expr {$p + $x*$k}] }
    set wloo [expr {max($wloo, abs($y - $p))}]
}
# ceiling: the largest output of the decks (the points beyond the range reach it)
set umax [tcl::mathfunc::max {*}[lmap r $wall {lindex $r 2}]]
set wsrc "word-with-stores decks at $o(-nominal) ([llength $wrows] points)"
# (nominal corner only: the array's cross-view check runs at typical)
set c $o(-nominal)
foreach t $va::word_terms k $wcoef { setp $c km_wd_$t $k $wsrc "" }
setp $c km_wd_kb0 $kb0 "$wsrc, kick grid search" ""
setp $c km_wd_kb1 $kb1 "$wsrc, kick grid search" ""
setp $c km_wd_umax $umax "$wsrc, largest output" ""
dict set derived km_wd_uw [list [expr {$S(vdd_V)/330.0}] "sizes.tcl vdd_V / 330 (10 mV): output ceiling knee width"]

# ---- WTA (km_wta8): resolution from a fine DC sweep, decision time from transients -------
# Own decks of the wta_resolution bench (tb::wta_deck, xschem/tb/wta.tcl) at the nominal
# corner: DC sweep of the margin (all seven losers at L1w + margin) from -2 to 3 mV in
# 0.125 mV steps at L1w 0, 0.6, 1.2 V, winner at positions 0 and 7; the margin at which the
# winner's win crosses VDD/2 (linear interpolation) is its resolution, res = the mean, wres
# from the mean slope there (model: dwin/dmargin = vdd/(8*qw*wres) at the crossing). Decision
# time: the bench's transients at 20 mV (tb::wta_tdec), tau = mean(t)/ln 2 (the model's
# state crosses 1/2 a time tau*ln 2 after release for a clear winner).
set twork [file join $o(-charwork) wta]
set tfile [file join $twork rows.tcl]
set rms_ [list]; for {set m -2.0} {$m <= 3.0001} {set m [expr {$m + 0.125}]} { lappend rms_ $m }
set tl1 {0 0.6 1.2}
if {$o(-rerun) || ![file exists $tfile]} {
    puts "fit: WTA decks at $o(-nominal) (DC margin sweep, decision transients; transistor)"
    file mkdir $twork
    lassign [tb::wta_dut $o(-nominal) schematic "" $twork] cc inc cell0
    set decks {}
    foreach p $tb::wta_tpos {
        file delete [file join $twork dc$p.res]
        dict set decks dc$p [tb::wta_deck [array get S] $cc $inc $cell0 [list $p $rms_ $tl1] dc 0 0 dc$p.res]
    }
    bench::run $twork $decks
    set drows {}
    foreach p $tb::wta_tpos {
        foreach l [split [read [set fh [open [file join $twork dc$p.res]]]][close $fh] \n] {
            if {[llength $l] == 10} { lappend drows [concat $p $l] }
        }
    }
    set tc {}
    foreach p $tb::wta_tpos { foreach l $tl1 { lappend tc [list $p $l 0.02] } }
    set trows [tb::wta_run [array get S] $o(-nominal) $cc $inc $cell0 tran $twork 0 0 $tc]
    set tdec [lmap r $trows { tb::wta_tdec $r $vdd }]
    set fh [open $tfile w]; puts $fh [list set drows $drows]; puts $fh [list set tdec $tdec]; close $fh
} else { source $tfile }
# crossings: rows {p margin l1 win0..7}
set wtab {}
foreach p $tb::wta_tpos {
    foreach l $tl1 {
        set pts [lsort -real -index 0 [lmap r $drows { if {[lindex $r 0] != $p || abs([lindex $r 2]-$l) > 1e-6} continue; list [lindex $r 1] [lindex $r [expr {3+$p}]] }]]
        if {[llength $pts] != [llength $rms_]} { error "WTA DC sweep p=$p L1w=$l: [llength $pts] of [llength $rms_] points" }
        set mc ""
        foreach q0 [lrange $pts 0 end-1] q1 [lrange $pts 1 end] {
            lassign $q0 m0 w0; lassign $q1 m1 w1
            if {$w0 < $vdd/2 && $w1 >= $vdd/2} { set mc [expr {$m0 + ($vdd/2 - $w0)*($m1-$m0)/($w1-$w0)}]; set sl [expr {($w1-$w0)/($m1-$m0)}]; break }
        }
        if {$mc eq ""} { error "WTA DC sweep p=$p L1w=$l: the winner's win never crosses VDD/2" }
        lappend wtab [list $p $l $mc $sl]
    }
}
set res [math::statistics::mean [lmap r $wtab {lindex $r 2}]]
set slope [math::statistics::mean [lmap r $wtab {lindex $r 3}]]
set qw 0.02
set wres [expr {$vdd/(8*$qw*$slope)}]
set resres [tcl::mathfunc::max {*}[lmap r $wtab {expr {abs([lindex $r 2]-$res)}}]]
foreach t $tdec { if {$t eq ""} { error "WTA decision transient ended wrong at 20 mV" } }
set tmean [math::statistics::mean $tdec]
set wtau [expr {$tmean*1e-9/log(2)}]
set tres [tcl::mathfunc::max {*}[lmap t $tdec {expr {abs($t-$tmean)}}]]
foreach c [list $o(-nominal)] {
    setp $c km_wta_res $res "WTA DC margin sweep at $o(-nominal) (winner's win at VDD/2, mean of [llength $wtab])" ""
    setp $c km_wta_wres $wres "WTA DC margin sweep at $o(-nominal) (slope at the crossing)" ""
    setp $c km_wta_tau $wtau "WTA decision transients at $o(-nominal), 20 mV (mean t / ln 2)" ""
}

# ---- write params files --------------------------------------------------------------
proc write_params {file c} {
    set fh [open $file w]
    puts $fh "* Behavioural view parameters, corner $c. GENERATED by scripts/fit.tcl (make fit); do not edit."
    puts $fh "* Sources: docs/fit.md. Read by va/cells_va.spice."
    dict for {n v} $::derived { puts $fh [format ".param %s = %s  $ %s" $n [fmt [lindex $v 0]] [lindex $v 1]] }
    dict for {n v} [dict get $::P $c] { puts $fh [format ".param %s = %s  $ %s" $n [fmt [lindex $v 0]] [lindex $v 1]] }
    close $fh
}
file mkdir $o(-out)
write_params [file join $o(-out) params.inc] $o(-nominal)
foreach c $o(-corners) { write_params [file join $o(-out) params_[va::base $c].inc] $c }

# ---- report ----------------------------------------------------------------------------
set L {}
lappend L "# Behavioural view: fitted parameters (generated)" ""
lappend L "GENERATED by \`make fit\` (scripts/fit.tcl) from the transistor (schematic) bench rows; do not edit."
lappend L "Model: va/store.va (km_store), va/absdiff.va (km_absdiff), wrappers va/cells_va.spice with the"
lappend L "pins of xschem/store.sym and xschem/absdiff.sym; va/word.va (km_word), va/wta.va (km_wta8), va/dec.va,"
lappend L "va/enc.va and the behavioural array8x4 in va/array_va.spice (word and WTA parameters: nominal corner only)."
lappend L "Parameters: va/params.inc (nominal corner"
lappend L "$o(-nominal), store over [join $tlist {, }] C) and va/params_<corner>.inc." ""
lappend L "Inputs: \`scripts/run_bench.tcl -bench absdiff_transfer|store_droop -results $o(-results) -work $o(-work)\`"
lappend L "raw rows (decks and echoed rows under $o(-work)), two own transistor decks at $o(-nominal) (store"
lappend L "tracking, absdiff validity sweep; cached in $o(-charwork))." ""
lappend L "## Differencing cell (absdiff)" ""
lappend L "What the model reproduces: out at the end of the integrate phase minus out in reset (the bench's"
lappend L "measured quantity), from the operands held when p1 falls:"
lappend L "out - vref = off + gain*|d| + k2*|d|^2 + k3*|d|^3 + km*m*|d| + kmm*m^2 + kma*d, with d = a - b and"
lappend L "m = (a+b)/2 - vmid. Least squares over the bench's operand grid (7x7 over the range plus the"
lappend L "10 mV pairs). Residual: worst and rms |transistor - model| over the grid, input-referred (/gain)." ""
lappend L "| parameter | [join $corners { | }] |"
lappend L "|---|[string repeat ---| [llength $corners]]"
foreach t $terms {
    set line "| $t ([dict get $termdoc $t]) |"
    foreach c $corners { append line " [fmt [lindex [dict get $P $c km_ad_$t] 0]] |" }
    lappend L $line
}
foreach {k lbl} {max_mV "residual, worst (mV in)" rms_mV "residual, rms (mV in)" loo_mV "leave-one-out, worst (mV in)" n "points" line_gain "bench: straight-line gain" line_off_mV "bench: straight-line offset (mV)" nl_pct "bench: NL (% FS)"} {
    set line "| $lbl |"
    foreach c $corners { append line " [format %.4g [dict get $FIT $c $k]] |" }
    lappend L $line
}
lappend L "" "Source of each column: bench absdiff_transfer at that corner (rows in $adir); the rows are"
lappend L "checked against the bench's results file (same gain) before the fit." ""
lappend L "Validity limit vmax = [fmt $vmax] V: sweep of one operand from range_hi = $LIM(range_hi) V up (other at $lo V),"
lappend L "same bench deck, $o(-nominal); an operand is inside while |transistor - model| <= NL limit"
lappend L "$LIM(nl_pct) % x gain x FS = [format %.2f [expr {$tol*1e3}]] mV. The model clips operands softly above vmax"
lappend L "(knee 5 x vclip_w above it), so the output stops growing there (no flag pin on the cell)." ""
lappend L "| operand (V) | [join [lmap r $vtab {lindex $r 0}] { | }] |"
lappend L "|---|[string repeat ---| [llength $vtab]]"
lappend L "| worst error vs fitted model (mV out) | [join [lmap r $vtab {format %.2f [expr {[lindex $r 1]*1e3}]}] { | }] |"
lappend L ""
lappend L "Not reproduced: the waveform inside a phase (sampling and integration are first-order smooth"
lappend L "switches, tau_s = t_sample/20, tau_i = t_int/20, so the end value is settled), the comparator below"
lappend L "the resolved difference, kT/C noise, mismatch (Monte Carlo), supply current, kickback into va/vs,"
lappend L "phase-timing and bias dependence, the OTA's output ceiling (the output is only limited to the rails)." ""
lappend L "## Storage element (store)" ""
lappend L "Tracking: own deck at $o(-nominal) (three stores with their slice load, 0.1 V step on wl with we high)."
lappend L "c_hold = charge drawn from wl / step (mean over levels); g = c_hold / tau (63 % crossing), fitted"
lappend L "linear in the level: g = g0 + g1*V, V clamped to the deck's levels (vlo..vhi)." ""
lappend L "| level (V) | C (fF) | tau (ns) |" "|---|---|---|"
foreach r $ttab { lassign $r v C tau; lappend L [format "| %.1f | %.1f | %.2f |" $v [expr {$C*1e15}] [expr {$tau*1e9}]] }
lappend L "" "c_hold = [fmt $chold] F, g0 = [fmt [lindex $gc 0]] S, g1 = [fmt [lindex $gc 1]] S/V; worst conductance residual [format %.1f [expr {100*$trackres}]] %." ""
lappend L "Pedestal ped = p0 + p1*V (h - v written, h 10 ns after we falls) and droop rate r = r0 + r1*V"
lappend L "((e - h)/(te - th), V/s) from the store_droop rows (values 0.3, 0.9, 1.5 V), per corner. The rate"
lappend L "includes the write line's park step coupled through the open switch. The nominal model tabulates"
lappend L "the coefficients at the tt temperatures and interpolates linearly in \$temperature (flat outside)."
lappend L "Residuals: worst |row - line| in mV (pedestal; droop over the 1 ms hold)." ""
lappend L "| corner | p0 (mV) | p1 (mV/V) | ped. residual (mV) | r0 (mV/ms) | r1 (mV/ms/V) | droop residual (mV) | bench droop_mV |"
lappend L "|---|---|---|---|---|---|---|---|"
foreach c [dict keys $SF] {
    set f [dict get $SF $c]
    lappend L [format "| %s | %.4f | %.4f | %.4f | %.4f | %.4f | %.4f | %.3f |" $c [expr {[dict get $f p0]*1e3}] [expr {[dict get $f p1]*1e3}] \
        [dict get $f pres_mV] [dict get $f r0] [dict get $f r1] [dict get $f rres_mV] [dict get $f droop_mV]]
}
lappend L "" "Not reproduced: pedestal dependence on the we edge rate and on wl during the edge, leakage between"
lappend L "the table temperatures (linear interpolation of an exponential), the switch's Vth (the on-conductance"
lappend L "is a linear fit over 0.3..1.5 V; above that the model keeps conducting), kickback of vs loads (vs is"
lappend L "an ideal source in the model)." ""
lappend L "## Word (word_l1, km_word, va/word.va) and the behavioural array (va/array_va.spice)" ""
lappend L "Source: own transistor decks at $o(-nominal), a word_l1 with its four transistor \`store\` cells preset by .ic"
lappend L "(as bench search_timing presets the array; we low, write lines parked), bench phases and supplies, one search"
lappend L "per deck ([llength $wall] points, fixed seed, independent of tests/cases: 8 exact matches, 8 near ones (L1 5..80 mV),"
lappend L "32 up to word_fit_max = $tb::word_fit_max V, 8 beyond it; cached in $wwork). Quantity: out at the end of integration minus"
lappend L "out before the reset release. Model: stored operand seen as b' = b + kb0 + kb1*(b - vmid) (the search phases' kick"
lappend L "on the storage node, which the word_l1 bench's ideal sources do not show), each element the km_absdiff basis in"
lappend L "(a, b'), one word offset; kb0/kb1 by grid search, the rest least squares, over the [llength $wrows] points inside the range."
lappend L "The ceiling umax is the largest output of the decks (the beyond-range points), knee width km_wd_uw." ""
lappend L "| parameter | value |" "|---|---|"
foreach t $va::word_terms k $wcoef { lappend L "| km_wd_$t | [fmt $k] |" }
lappend L "| km_wd_kb0 (V) | [fmt $kb0] |" "| km_wd_kb1 | [fmt $kb1] |" "| km_wd_umax (V) | [fmt $umax] |"
lappend L [format "| residual in range, worst / rms (mV in, /gain) | %.2f / %.2f |" [expr {$wmx*1e3/$wg}] [expr {$wrms*1e3/$wg}]]
lappend L [format "| leave-one-out, worst (mV in) | %.2f |" [expr {$wloo*1e3/$wg}]]
set bo [lmap r $wbeyond { lassign $r a b y; set p 0; foreach x [va::word_basis $a [kicked $b $kb0 $kb1 $vmid] $vmid $wsmax] k $wcoef { set p [expr {$p + $x*$k}] }
    set z [expr {($umax - $p)/0.01}]; set pc [expr {$z > 30 ? $p : $umax - 0.01*log(1+exp($z))}]; expr {abs($y - $pc)*1e3/$wg} }]
lappend L [format "| beyond the range (%d points, L1 > %g V), worst with the ceiling (mV in) | %.1f |" [llength $wbeyond] $tb::word_fit_max [tcl::mathfunc::max {*}$bo]]
lappend L "" "Not reproduced: the array's coupling between words (the eight words share the bias diodes vbp/vbn and the"
lappend L "search lines; the cross-view check, docs/measurement-note.md, measures what this leaves), the transistor word's"
lappend L "bend-over beyond its range (non-monotonic at L1 > ~2 V), mismatch, supply current. Nominal corner only." ""
lappend L "## WTA (wta8, km_wta8, va/wta.va)" ""
lappend L "Source: own decks of the wta_resolution bench (tb::wta_deck) at $o(-nominal), cached in $twork. Resolution: DC sweep"
lappend L "of the margin (seven losers at L1w + margin) from [lindex $rms_ 0] to [lindex $rms_ end] mV in 0.125 mV steps; the margin where the"
lappend L "winner's win crosses VDD/2 (interpolated) per winner position and L1w; res = mean, wres from the mean slope there"
lappend L "(model: dwin/dmargin = vdd/(8 qw wres), qw = $qw). Decision time: the bench's 20 mV transients (winner at positions"
lappend L "[join $tb::wta_tpos {, }], L1w [join $tl1 {, }] V), tau = mean(t)/ln 2." ""
lappend L "| winner position | L1w (V) | crossing margin (mV) | slope (V/mV) |" "|---|---|---|---|"
foreach r $wtab { lassign $r p l m sl; lappend L [format "| %d | %.1f | %.3f | %.1f |" $p $l [expr {$m*1e3}] [expr {$sl*1e-3}]] }
lappend L "" [format "km_wta_res = %.4g mV (worst deviation of a crossing from it %.3f mV), km_wta_wres = %.4g mV." [expr {$res*1e3}] [expr {$resres*1e3}] [expr {$wres*1e3}]]
lappend L [format "Decision times at 20 mV (ns): %s; km_wta_tau = %.4g ns (model decision tau ln2 = %.2f ns, worst deviation %.2f ns)." \
    [join [lmap t $tdec {format %.2f $t}] {, }] [expr {$wtau*1e9}] $tmean $tres] ""
lappend L "Not reproduced: the resolution's and decision time's dependence on the input level and margin (one value each),"
lappend L "a tie between identical inputs (the model gives no winner; so does the transistor array in allequal_01),"
lappend L "mismatch, the load on the word outputs. Encoder (enc8to3 = km_enc) and decoder (dec3to8 = km_dec): smooth logic"
lappend L "without delay, threshold km_sw_th." ""
lappend L "## Derived constants (not fitted)" "" "| parameter | value | from |" "|---|---|---|"
dict for {n v} $derived { lappend L "| $n | [fmt [lindex $v 0]] | [lindex $v 1] |" }
file mkdir [file dirname $o(-doc)]
set fh [open $o(-doc) w]; puts $fh [join $L \n]; close $fh

puts "fit: absdiff $o(-nominal): gain [fmt [lindex $coefN 1]] off [fmt [expr {[lindex $coefN 0]*1e3}]] mV, residual [format %.2f [dict get $FIT $o(-nominal) max_mV]] mV in (max)"
foreach c $o(-corners) { puts "fit: absdiff $c: residual [format %.2f [dict get $FIT $c max_mV]] mV in (max)" }
puts [format "fit: word gain %.5g, kick kb0 %.3g mV kb1 %.4g, residual %.2f mV in (max), umax %.4g V" $wg [expr {$kb0*1e3}] $kb1 [expr {$wmx*1e3/$wg}] $umax]
puts [format "fit: WTA res %.4g mV, wres %.4g mV, tau %.4g ns" [expr {$res*1e3}] [expr {$wres*1e3}] [expr {$wtau*1e9}]]
puts "fit: vmax [fmt $vmax] V; store c_hold [fmt $chold] F, g0 [fmt [lindex $gc 0]] S"
puts "fit: wrote [file join $o(-out) params.inc], [join [lmap c $o(-corners) {file join $o(-out) params_[va::base $c].inc}] {, }], $o(-doc)"

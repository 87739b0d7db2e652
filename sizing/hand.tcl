# Hand analysis of the Kenmatch analog CAM, from measured device data.
# Reads sizing/devdata.tcl (ngspice measurements) and the spec table's limits,
# writes the one source of sizes (sizing/sizes.tcl) and docs/sizing.md, and
# prints every size with its equation and margin.
#   tclsh sizing/hand.tcl -dev sizing/devdata.tcl -sizes sizing/sizes.tcl -doc docs/sizing.md ?-quiet?
#       ?-v2set {key value ...} (element v2 sizes forced: the tests' planted faults)?
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spec_check.tcl]
array set opt {-spec "" -dev sizing/devdata.tcl -sizes sizing/sizes.tcl -doc docs/sizing.md -quiet 0 -open "" -v2set ""}
foreach {k v} $argv { if {$k eq "-quiet"} { set opt(-quiet) 1 } else { set opt($k) $v } }
if {[lsearch $argv -quiet] >= 0} { set opt(-quiet) 1 }
source $opt(-dev)
proc D {key} { set ::dev($key) }

# --- limits, from the spec table (single source) ------------------------------
if {$opt(-spec) eq ""} { set opt(-spec) [file join $here .. spec spec.tcl] }
foreach row [spec_check::load_spec $opt(-spec)] {
    foreach c [dict get $row checks] { set LIM([lindex $c 0]) [lindex $c 2] }
}
# the supply: the spec's conditions (supply_V)
set VDD [dict get [spec_check::conditions $opt(-spec)] supply_V]
set VLO $LIM(range_lo); set VHI $LIM(range_hi); set FSIN [expr {$VHI - $VLO}]
set kB 1.380649e-23; set q 1.602177e-19
set THOT 358.15
set CORNERS {tt ss ff sf fs}; set TEMPS {-40 27 85}

# --- bookkeeping ---------------------------------------------------------------
set SIZES {}; set CHECKS {}; set NOTES {}
proc size {key value unit eq} {
    set ::S($key) $value
    lappend ::SIZES [list $key $value $unit $eq]
}
# a requirement: value must be >= need (or <= with op "<="). key {row figure}: the
# spec row the estimate belongs to; such a check is judged through the open list
# (spec/open.tcl, view "hand"): a listed miss is OPEN, any other miss fails
proc check {what value op need unit why {key ""}} {
    set ok [expr "$value $op $need"]
    set m [expr {$op eq ">=" ? $value - $need : $need - $value}]
    lappend ::CHECKS [list $what $value $op $need $unit $m $ok $why $key]
    return $ok
}
proc note {sec text} { lappend ::NOTES [list $sec $text] }
proc ceilto {x step} { expr {ceil($x/$step - 1e-9)*$step} }
proc fmt {x} { if {![string is double -strict $x]} {return $x}; if {$x == 0} {return 0}; format %.4g $x }
# linear interpolation in a table {x y ...} sorted by x
proc lint {tab x} {
    set px ""; set py ""
    foreach {tx ty} $tab {
        if {$px ne "" && $x <= $tx} { return [expr {$py + ($ty-$py)*($x-$px)/($tx-$px)}] }
        set px $tx; set py $ty
        if {$x <= $tx} { return $ty }
    }
    return $py
}
proc gmid {type J} {
    set t {}; foreach j {0.05 0.1 0.2 0.5 1 2 5 10} { lappend t [expr {log($j)}] [D gmid_${type}($j)] }
    lint $t [expr {log($J)}]
}
proc vgs {type J} {
    set t {}; foreach j {0.05 0.1 0.2 0.5 1 2 5 10} { lappend t [expr {log($j)}] [D vgs_${type}($j)] }
    lint $t [expr {log($J)}]
}
# worst (max/min) of a per-corner, per-temperature quantity
proc vth_extreme {type fn} {
    set v {}
    foreach c $::CORNERS { foreach t $::TEMPS { lappend v [D vth${type}($c,$t)] } }
    tcl::mathfunc::$fn {*}$v
}
# normal CDF and the yield of an N-way WTA: winner offset x, N-1 losers at margin m
proc Phi {x} { expr {0.5*erfc(-$x/sqrt(2.0))} }
proc erfc {x} {
    # Abramowitz-Stegun 7.1.26 (|error| < 1.5e-7), enough for yields
    set z [expr {abs($x)}]; set t [expr {1.0/(1.0+0.3275911*$z)}]
    set y [expr {$t*(0.254829592+$t*(-0.284496736+$t*(1.421413741+$t*(-1.453152027+$t*1.061405429))))*exp(-$z*$z)}]
    expr {$x >= 0 ? $y : 2.0 - $y}
}
proc ::tcl::mathfunc::erfc {x} { ::erfc $x }
proc wta_yield {sigma m n} {
    set s 0.0; set dx 0.02
    for {set x -8.0} {$x <= 8.0} {set x [expr {$x+$dx}]} {
        set pdf [expr {exp(-$x*$x/2.0)/sqrt(2*acos(-1))}]
        set s [expr {$s + $pdf*pow([Phi [expr {$x + $m/$sigma}]], $n-1)*$dx}]
    }
    return $s
}

# =============================================================================
# 1. Differencing element: matched pairs from the asymmetry row
# =============================================================================
# Architecture (docs/design.md): PMOS sampling followers Fa (gate = search line)
# and Fb (gate = storage node) in one n-well at VDD, biased in weak inversion.
# C1 bottom: Fa -> Fb, C2 bottom: Fb -> Fa (the operand swap). A clocked
# comparator on the follower outputs steers the capacitor whose charge is
# +C*|Va-Vb| onto the word's virtual ground and dumps the other to Vref, so the
# transfer is linear (no follower knee). Asymmetry sources: the follower offset
# d (seen with opposite sign after an operand swap: 2d, input-referred by the
# follower gain Af) and C1/C2 mismatch (times |Va-Vb|).
# Variance at full scale: 8*(Avt/Af)^2/WLf + 2*(Ac*FS)^2/Ac_area.
set Af [D gain_pfol]
set zmc 3.5  ;# 40 fixed-seed MC samples all inside the limit with ~98 % probability
set avtp [expr {[D avt_p]*1e9}]          ;# mV*um
set acm  [expr {[D acmim]/100.0}]         ;# fraction*um
set sgt  [expr {$LIM(asym_mV)/$zmc}]      ;# allowed sigma of the asymmetry, mV
set a    [expr {8*($avtp/$Af)**2}]
set b    [expr {2*($acm*$FSIN*1000)**2}]
set s2   [expr {$sgt**2}]
# minimum total matched area for a/x + b/y = s2. (Growing C1/C2 to cover the
# devices instead would shrink the followers, but every settling time scales
# with C: the 200 ns search then fails. Area is the row that gives; spec/.)
set WLf  [expr {sqrt($a)*(sqrt($a)+sqrt($b))/$s2}]
set Acap [expr {sqrt($b)*(sqrt($a)+sqrt($b))/$s2}]
set cside [ceilto [expr {sqrt($Acap)}] 0.5]
proc cmim {side} { expr {[D cmim_area(typ)]*($side*1e-6)**2 + [D cmim_perim(typ)]*4*$side*1e-6} }
size c12_side_um $cside um "C1=C2 side: sqrt(sqrt(b)(sqrt(a)+sqrt(b))/s2), a=8*(Avt_p/Af)^2, b=2*(Acmim*FS)^2, s2=(asym/$zmc)^2"
# As drawn (cell c12, layout/c12.tcl): C1 and C2 are two unit caps each (cap_cmim
# ignores m=), in one common-centroid row A B B A with a ring of dummy caps
# (both plates vss). Unit side: half of C1's area, rounded to 0.01 um (a
# centred device keeps its edges on the 5 nm grid). Dummy strips: dw wide, at
# gap g from every MiM beside them and gv above/below the row.
set cunit [expr {round($cside/sqrt(2.0)*100)/100.0}]
size c12_unit_um $cunit um "C1/C2 unit cap side: round(c12_side/sqrt(2), 0.01 um); 2 units = C1"
size c12_gap_um 1.8 um "MiM to MiM, row and dummies beside it: metal5 enclosures 2 x 0.6 + 0.6 (Mn.f, wide metal5)"
size c12_gapv_um 2.35 um "row to the top/bottom dummy strips: holds the bottom-plate via4 1.05 um from the MiM"
size c12_dummy_w_um 2.5 um "dummy strip width: a 2.1 um MiM contact takes the 1.9 um TopVia2"
# C per element: the two units, each area and perimeter
set Cu [expr {2*[cmim $cunit]}]
size c12_F $Cu F "C = 2 units x (Ca*u^2 + Cp*4*u), u = c12_unit (measured cmim density and perimeter)"
# follower: weak inversion needs a small current per square: at most the
# 0.012 uA per square where gmid_pfol was measured, x 1.7 (the prototype with
# L = 8 um, 0.17 uA per square, had gm/Id 13 instead of 34 and settled 10x
# slower). W/L >= If/0.02 uA, W*L = WLf.
set If 1.25e-6
set WLmin_f [expr {$If/0.02e-6}]
set Lf [expr {floor(sqrt($WLf/$WLmin_f)*2)/2.0}]
set ngf [expr {int(ceil($WLf/$Lf/10.0))}]
set Wf [ceilto [expr {$WLf/$Lf/$ngf}] 0.5]
size fol_w_um $Wf um "follower W per finger: WLf/(ng Lf), WLf = sqrt(a)(sqrt(a)+sqrt(b))/s2 = [fmt $WLf] um2"
size fol_l_um $Lf um "follower L"
size fol_ng $ngf - "fingers, <= 10 um each"
set WLf_real [expr {$ngf*$Wf*$Lf}]; set Acap_real [expr {2*$cunit**2}]
set sig_asym [expr {sqrt($a/$WLf_real + $b/$Acap_real)}]
check "asymmetry sigma at |dV|=FS (mV)" $sig_asym <= $sgt mV "z=$zmc below $LIM(asym_mV) mV"

# kT/C: sampling events per element that reach the output (C1, C2 sample,
# C1/C2 swap, reset of C3): 4, each sqrt(kT/C) on C at 85 C.
set vn1 [expr {sqrt($kB*$THOT/$Cu)*1e3}]
set vn  [expr {sqrt(4.0)*$vn1}]
note "kT/C" "sqrt(kT/C) on C1 = [fmt $vn1] mV at 85 C (100 fF would give [fmt [expr {sqrt($kB*$THOT/100e-15)*1e3}]] mV); 4 events: [fmt $vn] mV rms"

# comparator: decides which capacitor carries +C|dV|. A wrong decision only
# happens for |dV| below its offset and then costs 2|dV|; the resolved step
# (Af x 10 mV at fa/fb) must come out right: z sigma of the offset at fa/fb
# below it. z = 4: P(|e| > Af 10 mV) = 6e-5 per comparator, so 99.8 % of
# 8x4 arrays have all 32 elements resolving 10 mV, and a 40-sample Monte
# Carlo (6 pairs each) sees a wrong decision with ~1.5 % probability. z = 5
# cost a pair of twice the area (its gate load on fa/fb and the array area).
set Zcmp 4.0
set sig_e_max [expr {$Af*$LIM(resolved_mV)/$Zcmp}]
# Static preamp + clocked latch. The preamp (NMOS pair, PMOS diode loads with
# a cross-coupled share r) never switches, so its gate charge never kicks
# the weakly driven fa/fb (a preamp switched on 8 ns before the decision
# moved the sampled fa/fb by tens of mV: 1.7 % NL); the latch samples its
# outputs through switches. Offset at fa/fb: pair Vt, load Vt x gm_d/gm_in,
# latch Vt / Gpre, and the followers' own Vt difference.
set avtn [expr {[D avt_n]*1e9}]
set Icp 0.25e-6  ;# tail: 0.125 uA per side, pair deep in weak inversion
set Wc 20.0       ;# pair W, two 10 um fingers: small drain and Cgd
set Wd 0.5; set Ld 8.0; set rcc 0.5   ;# diode W/L 0.5/8: low gm_d; cc = r x diode
set Wln 4.0; set Lln 1.0              ;# latch nmos: the cross-coupled pair that decides
# gains from the measured gm/Id tables at the same current per square
# (pair: short-L table, diode: 8/8 table); A = gm_in/(gm_d (1-r)). The pair
# L and its gm/Id depend on each other: iterate.
if {abs($Icp/2*1e6*$Ld/$Wd - 2.0) > 0.01} { error "diode density moved off the gmid_pl(2) point" }
set gmid_d  [D gmid_pl(2)]
set sig_fol   [expr {sqrt(2)*$avtp/sqrt($WLf_real)}]
set sig_latch [expr {sqrt(2)*$avtn/sqrt($Wln*$Lln)}]
set Lc 4.0
for {set it 0} {$it < 6} {incr it} {
    set gmid_in [gmid n [expr {max($Icp/2*1e6*$Lc/$Wc/0.45, 0.05)}]]
    set Gpre [expr {$gmid_in/($gmid_d*(1-$rcc))}]
    set sig_load  [expr {sqrt(1+$rcc**2)*sqrt(2)*$avtp/sqrt($Wd*$Ld)*$gmid_d/$gmid_in}]
    set sig_pair_max [expr {sqrt(max($sig_e_max**2 - $sig_fol**2 - ($sig_latch/$Gpre)**2 - $sig_load**2, 1e-6))}]
    set WLc [expr {2*$avtn**2/$sig_pair_max**2}]
    set Lc [ceilto [expr {$WLc/$Wc}] 0.25]
}
size cmp_in_w_um $Wc um "preamp pair W (2 fingers): small drain and Cgd on the preamp outputs"
size cmp_in_l_um $Lc um "preamp pair L: 2 Avt_n^2/sigma_pair^2 / W, sigma_pair^2 = sigma_e^2 - sig_fol^2 - (latch/Gpre)^2 - load^2"
size cmp_pre_i_A $Icp A "preamp tail (static): 0.125 uA per side, gm/Id [fmt $gmid_in] (weak inversion)"
size cmp_ld_w_um $Wd um "preamp diode load W: gm_d/Id [fmt $gmid_d] at 2 uA per square"
size cmp_ld_l_um $Ld um "preamp load L"
size cmp_lc_w_um [expr {$rcc*$Wd}] um "preamp cross-coupled load W = r x diode W (r = $rcc): Gpre = gm_in/(gm_d(1-r)) = [fmt $Gpre], monostable"
size cmp_latch_n_w_um $Wln um "latch nmos W: its Vt offset / Gpre = [fmt [expr {$sig_latch/$Gpre}]] mV"
size cmp_latch_n_l_um $Lln um "latch nmos L"
set sig_e [expr {sqrt(2*$avtn**2/($Wc*$Lc) + $sig_fol**2 + ($sig_latch/$Gpre)**2 + $sig_load**2)}]
check "comparator offset sigma at fa/fb (mV)" $sig_e <= $sig_e_max mV "Af x $LIM(resolved_mV) mV / $Zcmp"
check "10 mV step against 3*sigma_cmp/Af + 3*noise (mV)" $LIM(resolved_mV) >= [expr {3*$sig_e/$Af + 3*$vn}] mV "resolution row"

# =============================================================================
# 2. Gain, Vref, output swing, validity
# =============================================================================
# out = Vref + Af*(C/C3)*sum|dV|. C3 = Af*C gives gain 1: the single-element
# full scale (1.2 V) fits below the OTA's ceiling; C3 halved (gain 2) clips.
set c3side [ceilto [expr {sqrt($Af)*$cside}] 0.5]
while {[cmim $c3side] > $Af*$Cu && $c3side > 1} { set c3side [expr {$c3side-0.5}] }
set C3 [cmim $c3side]
size c3_side_um $c3side um "C3 side: C3 ~ Af*C1 (Af = [fmt $Af], measured follower gain), not above it"
size c3_F $C3 F "C3"
set g [expr {$Af*$Cu/$C3}]
set Vref 1.2
size vref_V $Vref V "virtual ground and dump level; NMOS-pair OTA input common mode"
# OTA: NMOS pair, tail at Vref - Vgs(with body); the tail needs Vdsat (0.2 V)
set vsb 0.5
set vgs_in_worst [expr {[D vthn_vsb(ss,-40,0.5)] + ([vgs n 1] - [D vthn(tt,27)])}]
check "OTA tail headroom Vref - Vgs_in(ss,-40,Vsb 0.5) (V)" [expr {$Vref - $vgs_in_worst}] >= 0.2 V "tail source saturated"
set Vdsat_p 0.2
set Vceil [expr {$VDD - 2*$Vdsat_p}]
note "swing" "OTA output ceiling with cascoded PMOS load: VDD - 2 Vdsat = [fmt $Vceil] V"
set outmax [expr {$Vref + $g*$FSIN}]
check "output headroom at single-element full scale (V)" [expr {$Vceil - $outmax}] >= 0.3 V "gain 1 unclipped"
set fault_clip [expr {$Vref + 2*$g*$FSIN - $Vceil}]
# clipping above |dV| = (Vceil-Vref)/2g: error vs best line, ~half the clipped excess
set nl_fault [expr {100.0*0.5*$fault_clip/(2*$g*$FSIN)}]
check "C3 halved: NL from clipping (% FS)" $nl_fault >= [expr {3*$LIM(nl_pct)}] % "planted fault caught with 3x margin"
set L1_unclipped [expr {($Vceil - $Vref)/$g}]
note "word" "word L1 is linear up to [fmt $L1_unclipped] V; larger distances clip (they lose in the WTA)"

# follower validity: the brief's Vref - Vth > max(Va,Vb). For the PMOS
# follower the current source's headroom plays Vref and Vth is |Vtp| with the
# body effect (n-well at VDD, Vbs = VDD - Vout): Vout = Vin + Vov + Vth(Vbs) must
# stay below VDD - Vdsat. Solved at every corner and temperature on the
# measured body-effect tables (tt 27, ss -40, ff 85), shifted to each corner's
# Vth(Vbs = 0); linear beyond Vbs = 1.5 V.
set Vov_src 0.5   ;# follower current source: large Vov, small current mismatch (6b)
size fol_i_A $If A "follower bias; 8 per word inside the current budget"
set Jf [expr {$If*1e6/($Wf*$ngf)}]
set Vov_f [expr {[vgs p [expr {max($Jf,0.05)}]] - [D vthp(tt,27)] - 0.026*log(0.05/min($Jf,0.05))*1.3}]
proc vthbs {vt x} {
    if {$x <= 1.5} { return [lint $vt $x] }
    expr {[lint $vt 1.5] + ($x-1.5)*([lint $vt 1.5]-[lint $vt 1.0])/0.5}
}
proc folout {vt shift vin} {
    set vo [expr {$vin + 1.0}]
    for {set i 0} {$i < 60} {incr i} { set vo [expr {$vin + $::Vov_f + $shift + [vthbs $vt [expr {$::VDD-$vo}]]}] }
    return $vo
}
set worst 1e9
foreach c $CORNERS { foreach t $TEMPS {
    set ref [expr {$t < 0 ? "ss,-40" : ($t > 50 ? "ff,85" : "tt,27")}]
    set vt {}; foreach vb {0 0.5 1.0 1.5} { lappend vt $vb [D vthp_vbs($ref,$vb)] }
    set shift [expr {[D vthp($c,$t)] - [D vthp_vbs($ref,0)]}]
    set top [folout $vt $shift $VHI]
    set m [expr {$VDD - $Vov_src - $top}]
    if {$m < $worst} { set worst $m; set wc "$c,$t"; set topmax $top }
}}
# precharge level: just above the highest follower output (0.2 V margin), not
# VDD: every search recharges the bottom-plate nodes from their value to it
set Vpre [expr {ceil(($topmax + 0.2)*20)/20.0}]
size bias_vpre_V $Vpre V "precharge level: highest follower output (1.5 V in, $wc) + 0.2 V"
check "validity VDD-Vdsat-Vout(1.5 V) with body effect, worst $wc (V)" $worst >= 0.2 V "follower and its source saturated"
# nonlinearity of the follower from the body effect (tt table), best-line fit
set vt {}; foreach vb {0 0.5 1.0 1.5} { lappend vt $vb [D vthp_vbs(tt,27,$vb)] }
set xs {}; set ys {}
for {set vin $VLO} {$vin <= $VHI+1e-9} {set vin [expr {$vin+0.1}]} { lappend xs $vin; lappend ys [folout $vt 0 $vin] }
set n [llength $xs]; set sx 0; set sy 0; set sxx 0; set sxy 0
foreach x $xs y $ys { set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}] }
set sl [expr {($n*$sxy-$sx*$sy)/($n*$sxx-$sx*$sx)}]; set ic [expr {($sy-$sl*$sx)/$n}]
set dev_max 0; foreach x $xs y $ys { set dev_max [expr {max($dev_max, abs($y-$ic-$sl*$x))}] }
set nl_fol [expr {100.0*$dev_max/($sl*$FSIN)}]
note "follower" "n-well at VDD: large-signal gain [fmt $sl] (small-signal, measured: [fmt $Af]), NL [fmt $nl_fol] % FS. Body = source was rejected: the well and Cgb then load the source node (prototype: 130 mV short of settled after 45 ns)"
check "NL share of the follower body effect (% FS)" $nl_fol <= [expr {0.25*$LIM(nl_pct)}] % "rest of the budget to the OTA"

# =============================================================================
# 3. Word amplifier (one per word, the four elements charge-sum at its input)
# =============================================================================
# feedback factor during the integrate phase: C3 against C3 + 4 C (one cap per
# element connected) + OTA input and wiring (~10 % of C)
# Word offset: the tops sample at Vref and integrate at the virtual ground, so
# the amplifier's offset enters every selected capacitor: 4 g Vos per word.
# With the WTA's own offset and the followers' (2 sd), choose the OTA input
# area Ain and the WTA device area Aw together for >= 99 % correct winners
# (8 words, all seven losers at the margin; the spec asks 95 %, the issue
# aims at 99 %), at the least area 2 Ain + 2 Aw.
set margin $LIM(wta_margin_mV)
set goal 0.99
set sdel [expr {$avtp/$Af*sqrt(2.0/$WLf_real)}]
# WTA constants (section 6 uses them). The eight MP1 share one source line
# fed by a tail Itw (1 uA per word): near a tie every word carries ~Itw/8,
# MP1 and MN1 at W/L = 4 (weak/moderate inversion, gm/Id from the tables at
# that current density). Input-referred word offset of the WTA:
#   s_w^2 = (Avt_p^2 + (gmid_n1/gmid_p1 Avt_n)^2) / Aw   (Aw = W L of each)
set kpP [expr {2*10e-6*0.4/([vgs p 10]-[D vthp(tt,27)])**2}]
set kpN [expr {2*10e-6*0.45/([vgs n 10]-[D vthn(tt,27)])**2}]
set Ik 2e-6
set Itw [expr {8*$Ik}]
set Isk 0.25e-6
set rWL 4.0
set Jk [expr {$Ik*1e6/$rWL*0.45}]
set gmidP1 [gmid p $Jk]; set gmidN1 [gmid n $Jk]
set swk [expr {sqrt($avtp**2 + ($gmidN1/$gmidP1*$avtn)**2)}]
# decision after reset release: each vk starts at vc + Vgs(MN2); a loser
# must fall dVk = 0.3 V (the restore stage's relative threshold) with the
# current difference dI = Ik (1 - 1/r), r = exp(margin gm/Id), against Ck
# (MP1, MN1 drains by overlap, MN2 and restore gates, 10 fF wiring/junction);
# plus 5 ns for the restore stage and the NOR
proc twta {Aw} {
    set W [expr {sqrt($Aw*$::rWL)}]
    set Ck [expr {([D cgdov_n] + [D cgdov_p])*$W*1e-6 + [D cgg_n]*(2+4)*0.45e-12 + 10e-15}]
    set r [expr {exp($::margin*1e-3*$::gmidP1)}]
    set dI [expr {$::Ik*(1 - 1/$r)}]
    expr {$Ck*0.3/$dI + 5e-9}
}
set Tsamp 75e-9
set Tint 90e-9
# word OTA in the integrate phase: feedback factor C3/(C3 + 4 C + Cin) (one
# capacitor per element on the virtual ground), load C3(1-beta) + WTA gate +
# wiring; tau = CL/(beta gm) at ss 85 C. Input pair in weak inversion: gate
# capacitance ~ half the strong-inversion Cgg.
set Lin 2.0
set Iota 7e-6
proc otatau {Ain} {
    set Win [ceilto [expr {$Ain/$::Lin}] 0.5]
    set Cin [expr {0.5*[D cgg_n]*$Win*$::Lin*1e-12 + 20e-15}]
    set bw [expr {$::C3/($::C3 + 4*$::Cu + $Cin)}]
    set b1 [expr {$::C3/($::C3 + $::Cu + $Cin)}]
    set CL [expr {$::C3*(1-$bw) + 30e-15 + 20e-15}]
    set Jin [expr {$::Iota/2*1e6/$Win}]
    set gm [expr {[gmid n [expr {max($Jin,0.05)}]]*$::Iota/2*[D gmid_n(ss,85,0.5)]/[D gmid_n(0.5)]}]
    list [expr {$CL/($bw*$gm)}] $bw $b1 $CL
}
# settling: 3.5 tau, not 3: the word's schematic bench measured L1 gain 0.85
# at ss 85 C (slewing) and the element's NL 0.985 % there with 3.6 tau
set ntmin 3.0
set best ""
foreach Ain {16 32 48 64 96 128 160 200 256} {
    foreach Aw {4 8 12 16 24 32 48 64 96 128} {
        set sVos [expr {1.05*sqrt(2.0)*$avtn/sqrt($Ain)}]
        set sw [expr {$swk/sqrt($Aw)}]
        set st [expr {sqrt($sw**2 + (4*$g*$sVos)**2 + (2*$sdel)**2)}]
        set y [wta_yield $st $margin 8]
        set ar [expr {2*$Ain + 2*$Aw}]
        set ts [expr {$Tsamp + $Tint + [ceilto [expr {[twta $Aw]}] 10e-9]}]
        set nt [expr {$Tint/[lindex [otatau $Ain] 0]}]
        if {$y >= $goal && $nt >= $ntmin && $ts*1e9 <= $LIM(t_decision_ns) && ($best eq "" || $ar < [lindex $best 0])} { set best [list $ar $Ain $Aw $st $sVos $sw $y] }
    }
}
if {$best eq ""} {
    # nothing meets yield, settling and timing together: report, go on with the
    # largest sizes so that every other check is still printed
    check "OTA/WTA areas meeting yield, OTA settling and search time" 0 >= 1 - "no solution"
    set Ain 256; set Aw 128
    set sVos [expr {1.05*sqrt(2.0)*$avtn/sqrt($Ain)}]
    set sw [expr {$swk/sqrt($Aw)}]
    set st [expr {sqrt($sw**2 + (4*$g*$sVos)**2 + (2*$sdel)**2)}]
    set best [list 0 $Ain $Aw $st $sVos $sw [wta_yield $st $margin 8]]
}
lassign $best - Ain WLw sin sVos swta ywta
set Win [ceilto [expr {$Ain/$Lin}] 0.5]
note "offset" "word sigma [fmt $sin] mV = WTA [fmt $swta] (+) 4 x OTA Vos [fmt $sVos] (+) 2 x follower [fmt $sdel]; yield [fmt [expr {100*$ywta}]] %"
size ota_in_w_um $Win um "OTA input W: area [fmt $Ain] um2 from the joint offset and timing budget / L"
size ota_in_l_um $Lin um "OTA input L"
size ota_itail_A $Iota A "word OTA tail current"
lassign [otatau $Ain] tau beta_w beta_1 CL
size t_int_s $Tint s "integrate (swap) phase"
set ntau [expr {$Tint/$tau}]
check "word OTA settling, integrate phase / tau at ss 85 C" $ntau >= $ntmin - "gain error e^-N equal for all words; word-to-word spread N e^-N x 2 % gm"
set sr [expr {$Iota/$CL}]
note "ota" "slew rate [fmt [expr {$sr*1e-6}]] V/us; a 1 V word step slews for [fmt [expr {1.0/$sr*1e9}]] ns (losers only); beta word [fmt $beta_w], single element [fmt $beta_1]"
# NL budget: the gain error 1/(beta A0) changes as the output swings across
# the output devices' Vds; take A0 at |Vds| 0.6 and 1.5 V from devdata.
#   plain 5T:   1/A0 = 1/av_n + 1/av_p
#   telescopic: 1/A0 = 1/av_n^2 + 1/av_p^2 (cascodes on both sides)
proc inv5t {L Lp v} { expr {1.0/[D av_n($L,$v)] + 1.0/[D av_p($Lp,$v)]} }
proc invtel {L Lp v} { expr {1.0/[D av_n($L,$v)]**2 + 1.0/[D av_p($Lp,$v)]**2} }
set nl_5t  [expr {100.0/$beta_1*([inv5t 4 4 0.6] - [inv5t 4 4 1.5])}]
set nl_tel [expr {100.0/$beta_1*([invtel 1 1 0.6] - [invtel 1 1 1.5])}]
note "ota" "NL from A0 variation over the swing: plain 5T (L = 4 um) [fmt $nl_5t] % FS - rejected; telescopic cascode (L = 1 um) [fmt $nl_tel] % FS - chosen"
size ota_topology telescopic - "NMOS pair + NMOS cascodes, cascoded PMOS mirror (A0 ~ av^2)"
check "NL share of the OTA (telescopic, % FS)" $nl_tel <= [expr {0.25*$LIM(nl_pct)}] % "A0 variation over the output swing"
check "telescopic output floor: Vref - Vth + 2 Vdsat below Vref (V)" [expr {$Vref - ($Vref - [D vthn(ff,85)] + 0.4)}] >= 0.0 V "output never goes below Vref"

# =============================================================================
# 4. Follower settling in the sample and swap phases
# =============================================================================
# precharge the bottom plates high, the follower then pulls down; the residual
# after T depends on C/gm only (same in both phases) and cancels in the charge.
set gm_f [expr {[D gmid_pfol]*$If}]
# load: C1 plus the measured source-node capacitance per width and the TGs
# the preamp pair in weak inversion: its depletion Cgb and overlaps, ~0.3 Cgg
set Cfol [expr {$Cu + [D csrc_pfol]*$Wf*$ngf*1e-6 + 0.3*[D cgg_n]*$Wc*$Lc*1e-12 + 20e-15}]
set tau_f [expr {$Cfol/$gm_f}]
size t_sample_s $Tsamp s "reset + sample phase (comparator decides at its end)"
check "follower settle: sample phase / tau_f" [expr {$Tsamp/$tau_f}] >= 3.0 - "p1 residual nUt*exp(-T/tau) common to fa, fb"
set r2 [expr {exp(-$Tint/$tau_f)}]
note "follower" "p2 re-settling leaves [fmt [expr {100*$r2}]] % of small differences (a gain error) and ~[fmt [expr {1e3/[D gmid_pfol]*$r2}]] mV for large ones: a soft knee of ~[fmt [expr {100*1e3/[D gmid_pfol]*$r2/($FSIN*1e3)}]] % FS"

# =============================================================================
# 5. Storage element: hold capacitance, switch, pedestal, leakage, refresh
# =============================================================================
# The storage node sees Cs, the follower Fb gate and wiring. The write line is
# parked at mid-range (0.9 V) during hold so the switch never sees Vgs > -0.3 V.
set Cg_fb [expr {[D cgg_pfol]*$WLf_real*1e-12}]
set Cov [D cgsov_n]
# injected charge for a switch W/L on a node at V: half the channel charge
# (scaled with W L and the corner's overdrive) plus the overlap swing after
# cut-off and half of it before
proc qinj {W L V c t} {
    set vtt [D vthn(tt,27)]; set vt [D vthn($c,$t)]
    set qov0 [expr {2*$::Cov*0.3e-6*3.3}]
    set qchan [expr {([D qch_n($V)]-$qov0)*($W/0.3)*($L/0.45)*max(3.3-$V-$vt,0)/(3.3-$V-$vtt)}]
    set cov [expr {$::Cov*$W*1e-6}]
    expr {0.5*$qchan + $cov*($V+$vt) + 0.5*$cov*(3.3-$V-$vt)}
}
# worst-value pedestal charge (max over 0.3/0.9/1.5 V), worst and best corner;
# with Wd > 0 a dummy of width Wd (d = s = vs, gate on the inverted enable)
# takes back what a switch of width 2 Wd injects
proc qrange {W L {Wd 0}} {
    set qmax 0; set qmin 1e9
    foreach c $::CORNERS { foreach t $::TEMPS {
        set qw 0
        foreach V {0.3 0.9 1.5} {
            set q [qinj $W $L $V $c $t]
            if {$Wd > 0} { set q [expr {$q - [qinj [expr {2*$Wd}] $L $V $c $t]}] }
            set qw [expr {max($qw, $q)}]
        }
        set qmax [expr {max($qmax,$qw)}]; set qmin [expr {min($qmin,$qw)}]
    }}
    list $qmax $qmin
}
set lim $LIM(droop_mV)
# Cs against the follower's bootstrap: Fb's gate floats during a search while
# Fa's is driven, and its source is still settling at the end of the sample
# phase, so a share k = Cg_fb/(Cg_fb + Cs) of that residual rides onto the
# stored operand (measured on the word with stores, docs/design.md: ~2.4 mV
# per element at k = 0.91, 0.4/1.0 mV at tt/ss 85 C for k = 0.28). k <= 0.3
# keeps that offset near 1 mV, so a 20 mV word margin keeps >= 12 mV.
set kboot 0.3
set Cs_min [expr {$Cg_fb*(1-$kboot)/$kboot}]
set ca [D cmim_area(typ)]; set cp [D cmim_perim(typ)]
set sside [expr {ceil(2*((-4*$cp + sqrt(16*$cp*$cp + 4*$ca*$Cs_min))/(2*$ca))*1e6)/2.0}]
set Cs_real [expr {$ca*($sside*1e-6)**2 + $cp*4*$sside*1e-6}]
set Chold [expr {$Cs_real + $Cg_fb + 10e-15}]
# the switch at minimum L (fastest write into the large Chold), W chosen so
# that the pedestal sits in the window: worst <= 0.7 limit and the 4x-wide
# switch's smallest pedestal >= 1.3 limit
set Lsw 0.45
set best ""
for {set Wsw 0.3} {$Wsw <= 10.0} {set Wsw [expr {$Wsw + 0.05}]} {
    lassign [qrange $Wsw $Lsw] qmax -
    lassign [qrange [expr {4*$Wsw}] $Lsw] - qmin4
    set lo [expr {$qmax/$Chold*1e3}]; set hi [expr {$qmin4/$Chold*1e3}]
    # centre of the window in the log sense
    set score [expr {abs(log($lo/(0.7*$lim)) + log($hi/(1.3*$lim)))}]
    if {$best eq "" || $score < [lindex $best 0]} { set best [list $score $Wsw $qmax $qmin4] }
}
lassign $best - Wsw qmax qmin4
set Wsw [format %.2f $Wsw]
# leakage at 85 C, ff, Vgs = -0.3 V at worst (stored 0.3 V, park 0.9 V):
# subthreshold slope n*Ut*ln10 from the weak-inversion gm/Id
set Ss [expr {log(10)/[D gmid_n(0.05)]*$THOT/300.15}]
set ileak [expr {[D ioff_n_vds0.1(ff,0.3)]*pow(10,-0.3/$Ss)*(0.6/0.1)**0.2 + [D jleak_n(ff,0.3)]}]
size store_side_um $sside um "Cs side: Cs >= Cg_fb (1-k)/k, k = $kboot (follower bootstrap share), Cg_fb = [fmt $Cg_fb] F"
size store_c_F $Cs_real F "Cs"
size sw_w_um $Wsw um "storage switch W: centres the pedestal between 0.7 limit (worst) and 1.3 limit (4x W, best corner)"
size sw_l_um $Lsw um "storage switch L (minimum: fastest write into C_hold)"
# dummy: half the switch's channel charge goes to the storage node when we
# falls; a half-width device on vs (d = s) turned on by the inverted enable
# takes it back, and its two overlaps match the switch's one. A pedestal left
# uncompensated is a stored-minus-search offset of ~2-3 mV per element that
# the preset benches never see (the write-and-read test, docs/design.md).
# on the 10 nm W grid: the generator centres the device, so its half-widths sit on 5 nm
set Wdum [format %.2f [expr {round($Wsw/2.0/0.01)*0.01}]]
size sw_dummy_w_um $Wdum um "storage dummy W = switch W / 2 on the 10 nm grid (L as the switch), gate on the inverted write enable"
size park_V 0.9 V "write line level during hold"
set ped [expr {$qmax/$Chold*1e3}]
set ped4 [expr {$qmin4/$Chold*1e3}]
set dleak [expr {$ileak*1e-3/$Chold*1e3}]
lassign [qrange $Wsw $Lsw $Wdum] qmaxd -
check "droop: worst residual pedestal beside the dummy + 1 ms leakage at 85 C (mV)" [expr {abs($qmaxd)/$Chold*1e3+$dleak}] <= [expr {0.2*$lim}] mV "all corners, 0.3/0.9/1.5 V"
check "uncompensated pedestal (dummy off) + 1 ms leakage (mV)" [expr {$ped+$dleak}] <= $lim mV "W window: the row holds even if the dummy's edge came late"
lassign [qrange [expr {4*$Wsw}] $Lsw $Wdum] - qmin4d
set ped4d [expr {$qmin4d/$Chold*1e3}]
check "4x switch beside the W/2 dummy: smallest residual over corners (mV)" $ped4d >= $lim mV "planted fault caught at every corner (3/4 of the wide switch's charge is left)"
set Tref [expr {min(1e-3, ($lim - $ped)*1e-3*$Chold/$ileak)}]
size refresh_period_s $Tref s "refresh: (limit - pedestal) * C_hold / I_leak, capped at 1 ms"
note "store" "leakage at 85 C ff with park 0.9 V: [fmt $ileak] A -> [fmt $dleak] mV/ms; subthreshold slope [fmt [expr {$Ss*1e3}]] mV/dec"

# =============================================================================
# 6. WTA cell: 1 PMOS + 3 NMOS per word, shared common-drain node (Lazzaro)
# =============================================================================
# MP1 (gate = word output Vref + L1) has its source and n-well on a line vs
# shared by the eight words, fed by one tail Itw: the eight MP1 are one
# N-input pair, so the smallest L1 takes the largest share whatever its
# level (first design, MP1 from VDD: ~2 uA at L1 = 0 but ~70 nA at 1.2 V,
# decisions of hundreds of ns; see docs/design.md). MN1 (gate vc) is
# Lazzaro's T1, MN2 (drain VDD, source vc) the max selector, MN3 the word's
# share Isk of the common sink. Restore: an NMOS of twice MN2's W with its
# source on vc (it conducts only where vk - vc reaches MN2's Vgs, i.e. in the
# winner) against a PMOS mirror of the follower bias (6b), then the cell's own
# NOR (nor2_wta) with rst. In the winner that NMOS pulls wb only to vc (~0.67 V)
# plus its Vds, and at ff/-40 C it is subthreshold (body effect): with the PMOS
# at Isk x 1.25 (W 0.5) wb stopped at 1.06 V (0.70 at tt) and the logic NOR's
# wb-input NMOS (0.6/0.45) drew 38 uA of crowbar (2.5 at tt). Hence (6b) the
# restore PMOS at minimum W and the NOR's wb input a narrow, longer NMOS with a
# small PMOS; a weaker restore PMOS (W 0.3, L 16) left the winner's win low at
# ss/85 C, a long wb input (L >= 4) or a large one loads wb and slows the
# decision.
size wta_ik_A $Ik A "word current near a tie (tail / 8)"
set WP [expr {sqrt($WLw*$rWL)}]; set LP [expr {$WP/$rWL}]
set WP [ceilto $WP 0.1]; set LP [ceilto $LP 0.1]
size wta_p1_w_um $WP um "MP1 W: W/L = $rWL (gm/Id [fmt $gmidP1] at Ik), W L = [fmt $WLw] um2 (joint offset budget, word sigma [fmt $sin] mV)"
size wta_p1_l_um $LP um "MP1 L"
size wta_n1_w_um $WP um "MN1 (Lazzaro T1) W: same W/L and area (gm/Id [fmt $gmidN1])"
size wta_n1_l_um $LP um "MN1 L"
size wta_n2_w_um 2.0 um "MN2 common-drain follower W (its offset is divided by the Vk swing)"
size wta_n2_l_um 0.45 um "MN2 L"
size wta_rn_w_um [expr {2*$S(wta_n2_w_um)}] um "restore nmos W (source on vc): 2 x MN2, sinks ~Isk in the winner"
size wta_rn_l_um 0.45 um "restore nmos L"
set y95 $ywta
check "WTA yield at 20 mV, 8 words all at the margin (%)" [expr {100*$y95}] >= 95.0 % "spec 95 %, sized for 99 %"
set Twta [twta $WLw]
size t_wta_s [ceilto $Twta 5e-9] s "WTA decision after reset release: Ck 0.3 V/dI + 5 ns ([fmt [expr {$Twta*1e9}]] ns)"
set tsearch [expr {$Tsamp + $Tint + $S(t_wta_s)}]
check "search time sample + integrate + WTA (ns)" [expr {$tsearch*1e9}] <= $LIM(t_decision_ns) ns "decision row"
note "wta" "tail line vs ~ winner's input + Vsg(MP1): the tail keeps ~0.3 V up to a winner L1 of ~1.2 V at 3.3 V; larger winners run the tail into triode (slower, same ranking)"

# =============================================================================
# 6b. Secondary devices: switches, OTA load and bias, comparator, logic
# =============================================================================
# square-law on-resistance of a switch with overdrive Vov: 1/(kp W/L Vov)
proc ron {kp WL vov} { expr {1.0/($kp*$WL*max($vov,0.05))} }
set Tset_r [expr {$Tsamp/20.0}]   ;# each switch RC <= 1/20 of the phase
# bottom-plate TGs between the followers (1.0..2.4 V) and C1/C2: nmos sized at
# the low end (1.0 V, Vsb 1.0), pmos at the high end (2.4 V, Vbs 0.9)
set vovn [expr {$VDD - 1.0 - [D vthn_vsb(ss,-40,1.0)]}]
set vovp [expr {2.4 - [D vthp_vbs(ss,-40,1.0)]}]
set Ltg 0.45; set Lptg 0.4
set wn [ceilto [expr {$Ltg*$Cu/($Tset_r*$kpN*$vovn)}] 0.1]
set wp [ceilto [expr {$Lptg*$Cu/($Tset_r*$kpP*$vovp)}] 0.1]
size tg_n_w_um [expr {max($wn,0.6)}] um "TG nmos W: L C/(T/20 kn Vov), Vov = VDD-1.0-Vth(ss,-40,Vsb 1) = [fmt $vovn] V"
size tg_p_w_um [expr {max($wp,0.6)}] um "TG pmos W: L C/(T/20 kp Vov), Vov = 2.4-|Vtp|(ss,-40,Vbs 1) = [fmt $vovp] V"
size tg_n_l_um $Ltg um "TG nmos L"
size tg_p_l_um $Lptg um "TG pmos L"
# top-plate switches and the C3 reset switch at Vref (nmos, Vsb = Vref)
set vovt [expr {$VDD - $Vref - [D vthn_vsb(ss,-40,1.0)] - 0.08}]
set wt [ceilto [expr {0.45*($Cu+$C3)/($Tset_r*$kpN*$vovt)}] 0.1]
size top_sw_w_um [expr {max($wt,0.6)}] um "top-plate and reset switch W: L (C+C3)/(T/20 kn Vov), Vov = [fmt $vovt] V"
size top_sw_l_um 0.45 um "top-plate and reset switch L"
# precharge pmos: lift C1 + source node by ~2 V in 8 ns at half its full current
set Cpre [expr {$Cu + [D csrc_pfol]*$Wf*$ngf*1e-6}]
set Ipre [expr {2*$Cpre*2.0/8e-9}]
set wpre [ceilto [expr {2*$Ipre*0.4e-6/($kpP*($VDD-[D vthp(ss,-40)])**2)*1e6}] 0.1]
size pre_w_um [expr {max($wpre,0.6)}] um "precharge pmos W: 2 I/(kp Vov^2) L, I = 2 C 2 V/8 ns"
size pre_l_um 0.4 um "precharge pmos L"
# follower current source: its current mismatch moves Vsg by nUt dI/I; keep
# that below half of the follower's own offset: sVt_src <= 0.5 sd Vov/(2 nUt)
set nUt [expr {1.0/[D gmid_pfol]}]
set sd1 [expr {$avtp/sqrt($WLf_real)}]
set WLsrc [expr {($avtp/(0.5*$sd1*$Vov_src/(2*$nUt)))**2}]
set wlr [expr {2*$If/($kpP*$Vov_src**2)}]
set Lsrc [ceilto [expr {sqrt($WLsrc/$wlr)}] 0.5]; set Wsrc [ceilto [expr {$WLsrc/$Lsrc}] 0.5]
size src_w_um $Wsrc um "follower current source W: area (2 nUt Avt/(0.5 sd Vov))^2 = [fmt $WLsrc] um2, W/L = 2 If/(kp Vov^2)"
size src_l_um $Lsrc um "follower current source L"
# OTA: tail Vdsat 0.2 V; cascodes Vov 0.2 V at L = 1; PMOS mirror Vov 0.3 V at L = 4
foreach {key kp I vov L what} [list ota_tail $kpN $Iota 0.2 2 "tail nmos" \
        ota_ncas $kpN [expr {$Iota/2}] 0.2 1 "nmos cascode" \
        ota_pmir $kpP [expr {$Iota/2}] 0.3 4 "pmos mirror" \
        ota_pcas $kpP [expr {$Iota/2}] 0.2 1 "pmos cascode"] {
    set w [ceilto [expr {2*$I/($kp*$vov**2)*$L}] 0.5]
    size ${key}_w_um $w um "$what W: 2 I/(kp Vov^2) L, Vov = $vov V"
    size ${key}_l_um $L um "$what L"
}
# OTA cascode bias voltages (bench-supplied for now; a bias cell later):
# input drains 0.25 V above the tail, NMOS cascode gate one Vgs (Vsb ~ 1 V,
# Vov 0.2) above; PMOS mirror keeps Vsd = Vov + 0.15, cascode gate one Vsg below
set vtail [expr {$Vref - [vgs n [expr {max($Iota/2*1e6/$Win,0.05)}]] - ([D vthn_vsb(tt,27,0.5)] - [D vthn(tt,27)])}]
size bias_vcn_V [format %.2f [expr {$vtail + 0.25 + [D vthn_vsb(tt,27,1.0)] + 0.2}]] V "vcn = Vtail + 0.25 + Vth(Vsb 1) + 0.2, Vtail = [fmt $vtail] V"
size bias_vcp_V [format %.2f [expr {$VDD - 0.45 - [D vthp(tt,27)] - 0.2}]] V "vcp = VDD - (0.3 + 0.15) - |Vtp| - 0.2"
size vdd_V $VDD V "supply"
# WTA mirrors (section 6) of the bench's bias diodes (OTA tail, follower source)
set L3 6.0
set W3 [ceilto [expr {$S(ota_tail_w_um)/$S(ota_tail_l_um)*$Isk/$Iota*$L3}] 0.1]
size wta_n3_w_um $W3 um "MN3 W (L $L3): mirror of the OTA tail diode at Isk = [fmt [expr {$Isk*1e6}]] uA per word"
size wta_n3_l_um $L3 um "MN3 L"
size wta_tail_w_um [expr {$S(src_w_um)*$Itw/$If}] um "tail W (L = follower source L): Itw = [fmt [expr {$Itw*1e6}]] uA from the follower bias"
set Wrp 0.3
size wta_rp_w_um $Wrp um "restore pmos W (L = follower source L) at minimum W: [fmt [expr {$If*$Wrp/$S(src_w_um)*1e6}]] uA = Isk x [fmt [expr {$If*$Wrp/$S(src_w_um)/$Isk}]]: the winner's wb must fall toward vc at ff/-40, where the restore nmos is subthreshold (0.71 V at W 0.3; at 0.5 um, Isk x 1.25: wb 1.06 V, 38 uA crowbar); weaker (L 16) left win low at ss/85"
# comparator, continued. Preamp tail: a mirror of the OTA's vbn diode
# (ota_tail W/L at Iota), W/L scaled by Icp/Iota.
set Wpt 0.65
set Lpt [expr {round($Wpt*$S(ota_tail_l_um)/$S(ota_tail_w_um)*$Iota/$Icp*2)/2.0}]
size cmp_pre_tail_w_um $Wpt um "preamp tail W: mirror of vbn, W/L = (W/L)_ota_tail x Icp/Iota"
size cmp_pre_tail_l_um $Lpt um "preamp tail L ([fmt [expr {$Iota*1e6*$Wpt/$Lpt/($S(ota_tail_w_um)/$S(ota_tail_l_um))}]] uA)"
# Latch on the preamp outputs: PMOS switches (on while clk is low) isolate
# it when clk rises, so its swing never reaches fa/fb; cross-coupled nmos
# (sized above) and pmos, tails switched by clk. The pmos tail node is held
# at vss in reset: floating, it left the cross-coupled pairs without a DC
# solution in ~12 % of Monte Carlo operating points. The output inverters
# (logic sizes) draw from that tail node, so outp/outn stay low in reset
# while their inputs sit at the preamp level. Near-minimum tails resolve in
# ~0.5 ns at tt and ss -40 C (stb comes 1.5 ns after clk).
size cmp_sw_w_um 1.0 um "latch input switch W (L 0.40): passes the preamp output (~2.4 V) with gate at 0"
size cmp_tail_w_um 1.0 um "latch nmos tail W (L 0.45)"
size cmp_tail_l_um 0.45 um "latch nmos tail L"
size cmp_tail_p_w_um 1.0 um "latch pmos tail W (L 0.40)"
size cmp_hold_w_um 0.3 um "pmos tail hold-down W (minimum; gate clkb)"
size cmp_hold_l_um 0.45 um "hold-down L"
size cmp_latch_p_w_um 2.0 um "latch pmos W: pulls the winner to VDD"
size cmp_latch_p_l_um 0.5 um "latch pmos L"
size logic_n_w_um 0.6 um "logic nmos W (L 0.45)"
size logic_p_w_um 1.2 um "logic pmos W (L 0.40)"
# the WTA's NOR (nor2_wta): its wb input sees the winner's wb (0.71 V at
# ff/-40 C with the minimum-W restore pmos, section 6), above its threshold
# (devdata vthn(ff,-40) 0.57 V): W/L of that NMOS bounds the crowbar through
# the NOR's PMOS. Both wb-input devices are also wb's load, which the weak
# restore pmos charges when a near-tie loser recovers (its win falls then):
# the logic-size pair (0.6/0.45 + 2.4/0.4) with the 0.5 um restore pmos let a
# 10 mV loser fall 38 ns after release; a 0.6/1.35 nmos with the 0.3 um pmos,
# 77 ns (a two-winner near tie in the array). A narrow nmos and a small pmos
# on wb: 0.71 uA crowbar at ff/-40. The pmos W sets the winner's win rise
# against the loser's recovery: 0.6 um 20 mV in 20.05 ns at ss/85 (budget 20),
# 10 mV loser 33 ns at tt; 0.75 um 19.1 ns and 36 ns; 0.9 um 18.4 and 39 ns.
size wta_nor_a_w_um 0.3 um "WTA NOR wb-input nmos W (minimum): bounds the crowbar at the winner's wb"
size wta_nor_a_l_um [expr {2*0.45}] um "WTA NOR wb-input nmos L = 2 x logic L: crowbar at the winner's wb 0.71 V bounded to ~0.7 uA at ff/-40 (38 uA with the logic NOR and the W 0.5 restore pmos)"
size wta_nor_p_w_um 0.75 um "WTA NOR wb-input pmos W (L 0.40): small load on wb, strong enough for the winner's rise (20 mV: 19.1 ns at ss/85; a 10 mV loser's win falls 36 ns after release at tt, 38 ns with the logic NOR)"

# =============================================================================
# 7. Word current and array area
# =============================================================================
# comparator: static preamp tail plus ~85 fF switched per decision (latch
# nodes, tails, clkb, outputs, preamp recovery; ~280 fC simulated) at 1/Tsearch
set Icmp [expr {4*($S(cmp_pre_i_A) + 85e-15*$VDD/$tsearch)}]
# precharge: each search lifts both bottom-plate nodes of every element from
# the follower level to Vpre; charge C_node (Vpre - F(Vin)). Worst pattern:
# every operand at the bottom of the range (the word bench measures it:
# 55 uA at tt against this estimate; the mid-range figure is the typical use)
set ftab [list 0 [D vthp_vbs(tt,27,0)] 0.5 [D vthp_vbs(tt,27,0.5)] 1.0 [D vthp_vbs(tt,27,1.0)] 1.5 [D vthp_vbs(tt,27,1.5)]]
set Fmid [folout $ftab 0 0.9]
set Flo [folout $ftab 0 $LIM(range_lo)]
set Ipre [expr {4*2*$Cfol*($Vpre - $Fmid)/$tsearch}]
set Iprew [expr {4*2*$Cfol*($Vpre - $Flo)/$tsearch}]
note "current" "per word: OTA [fmt [expr {$Iota*1e6}]], followers [fmt [expr {8*$If*1e6}]], WTA [fmt [expr {($Ik+$Isk+$If*$Wrp/$S(src_w_um)/8)*1e6}]], comparators [fmt [expr {$Icmp*1e6}]], precharge [fmt [expr {$Ipre*1e6}]] uA mid-range, [fmt [expr {$Iprew*1e6}]] uA all operands at [fmt $LIM(range_lo)] V (C_node [fmt $Cfol] F, Vpre - F(0.9 V) = [fmt [expr {$Vpre-$Fmid}]] V)"
set Ibase [expr {$Iota + 8*$If + $Ik + $Isk + $If*$Wrp/$S(src_w_um)/8 + $Icmp}]
set Iword [expr {$Ibase + $Ipre}]
check "supply current per word, mid-range operands (uA)" [expr {$Iword*1e6}] <= $LIM(i_word_uA) uA "OTA + 8 followers + WTA + comparators + precharge" {current i_word_uA}
# the row is measured on the worst pattern (word bench); the hand estimate is judged too
check "supply current per word, all operands at the range bottom (uA)" [expr {($Ibase + $Iprew)*1e6}] <= $LIM(i_word_uA) uA "precharge from F(range_lo) to Vpre" {current i_word_uA}
# area: MIM (between Metal5 and TopMetal1) sits over the devices, so an element
# takes the larger of its capacitor and device areas. Device footprint:
# the kit generator's outline (devdata fp_*: nf L + x0 + (nf-1) px by W/nf + hy,
# measured in Magic) plus a 1 um gap all round for device-to-device spacing,
# well edges and a shared tap row; fingers of at most 10 um.
# capacitors: side^2 x 1.15 (MIM.b spacing, enclosure); then 20 % wiring.
proc fp {x W L} {
    set nf [expr {max(1, int(ceil($W/10.0 - 1e-9)))}]
    set bw [expr {$nf*$L + [D fp_${x}_x0] + ($nf-1)*[D fp_${x}_px] + 1.0}]
    expr {$bw*($W/$nf + [D fp_${x}_hy] + 1.0)}
}
# count every device of the cells as drawn: xschem/cells.tcl evaluated with
# the sizes of this run (written first, below)
source [file join [file dirname [file normalize [info script]]] .. scripts cells_db.tcl]
proc write_sizes {file} {
    set out [open $file w]
    puts $out "# sizes.tcl - GENERATED by sizing/hand.tcl from [file tail $::opt(-dev)]; do not edit."
    puts $out "# The one source of device sizes: schematics, layout generators and the behavioural fit read it."
    foreach s $::SIZES { lassign $s k v u e; puts $out [format "set size(%s) %s ;# %s, %s" $k [fmt $v] $u $e] }
    close $out
}
write_sizes $opt(-sizes)
cells_db::load [file join [file dirname [file normalize [info script]]] .. xschem cells.tcl] $opt(-sizes)
proc cellarea {c} {
    set dev 0; set cap 0
    foreach i [dict get $::cells $c insts] {
        lassign $i - type - p
        switch $type {
            nmos { set dev [expr {$dev + [fp n [dict get $p w] [dict get $p l]]}] }
            pmos { set dev [expr {$dev + [fp p [dict get $p w] [dict get $p l]]}] }
            cap  { set cap [expr {$cap + [dict get $p w]*[dict get $p l]*1.15}] }
            default { lassign [cellarea $type] d k; set dev [expr {$dev + $d}]; set cap [expr {$cap + $k}] }
        }
    }
    list $dev $cap
}
lassign [cellarea slice] sd sc
lassign [cellarea store] td tc
set a_el_dev [expr {$sd + $td}]; set a_el_cap [expr {$sc + $tc}]
set a_el [expr {1.2*max($a_el_dev, $a_el_cap)}]
# word: OTA, C3 and reset switch (absdiff minus its slice), the WTA cell
lassign [cellarea absdiff] ad ac
lassign [cellarea wta] wd -
set a_word_dev [expr {$ad - $sd + $wd}]
set a_word [expr {1.2*max($a_word_dev, $ac - $sc)}]
set area [expr {(32*$a_el + 8*$a_word)*1e-6}]
note "area" "element [fmt $a_el] um2 (devices [fmt $a_el_dev], caps [fmt $a_el_cap]), word overhead [fmt $a_word] um2"
check "array area estimate (mm2)" $area <= $LIM(area_mm2) mm2 "every device of cells.tcl: generator outline + 1 um gap; caps over devices; 20 % wiring" {area area_mm2}

# =============================================================================
# 8. Element v2 (issue 15; docs/architecture.md): decide first, two small
#    followers, their offset stored by a closed-loop write
# =============================================================================
# Candidates were prototyped at transistor level (sizing/proto, `make proto`);
# this section sizes the chosen one (C). The element on main (sections 1-7)
# stays until v2 passes its benches. Sizes are written as size(v2_*); the
# prototype netlists (sizing/proto/lib.tcl) read them, so the measured table
# is the circuit sized here.
# -v2set {key value ...}: planted faults of the tests (a size forced, whatever the equation)
proc v2 {key value unit eq} {
    if {[dict exists $::opt(-v2set) $key]} { set value [dict get $::opt(-v2set) $key]; set eq "FORCED by -v2set: $eq" }
    size v2_$key $value $unit $eq; dict set ::V2 $key $value
}
set V2 {}
# C1 = C2 from the asymmetry row: with a decision first, C1 serves Va > Vb and
# C2 the other sign, so their mismatch is asymmetry (the brief's C1 +30 % fault
# must break it); the followers' offset is stored with the value and leaves
# it. Give the capacitors 80 % of the variance at 3.5 sigma, the rest to the
# write loop, pedestal and settling: sigma(dC/C) FS <= 0.89 asym/3.5.
set s_c [expr {sqrt(0.8)*$LIM(asym_mV)/$zmc}]
set rel [expr {100.0*$s_c/($FSIN*1000)}]
set A12 [expr {2*([D acmim]/$rel)**2}]
set c2side [ceilto [expr {sqrt($A12)}] 0.5]
v2 c12_side_um $c2side um "C1 = C2 side: area 2 (Acmim/s)^2 = [fmt $A12] um2, s = sqrt(0.8) asym/$zmc over FS = [fmt $rel] %"
set C2u [cmim $c2side]
# follower: weak inversion for a pull-down that settles (<= 0.05 uA per
# square: W/L >= 20 at 1 uA; the prototype at W/L 4 sat in moderate inversion
# and settled ~3x slower); L 0.5 (its gate sees <= 1.5 V, its Vds <= vpre)
set If2 1e-6
v2 fol_i_A $If2 A "follower bias (two per element, gated off between searches)"
v2 fol_l_um 0.5 um "follower L"
v2 fol_w_um [expr {ceil($If2/0.025e-6*0.5)}] um "follower W: W/L >= If/0.025 uA (weak inversion; at W/L 20 the prototype's p1 residual was ~4x that of W/L 40)"
v2 src_w_um 1 um "follower current source W (mirror of the vbp diode, 1:1)"
v2 src_l_um 4 um "follower current source L: its mismatch is stored with the value"
# C3 = Af C: gain 1 from operand to output (Af: measured follower gain)
set c3t [expr {$Af*$C2u}]
set c3s [expr {(-4*[D cmim_perim(typ)] + sqrt(16*[D cmim_perim(typ)]**2 + 4*[D cmim_area(typ)]*$c3t))/(2*[D cmim_area(typ)])*1e6}]
v2 c3_side_um [expr {round($c3s*20)/20.0}] um "C3 side: C3 = Af C = [fmt $c3t] F (gain 1)"
# bottom-plate switches: two series pmos (phase, decision) per path; their
# resistance must stay well below the follower's 1/gm or the plate lags the
# follower (3 um left 30 mV after 35 ns in the prototype, 5-6 um 5 mV):
# R_each <= 1/(3 gm_F) at the lowest plate level (F(range_lo) at ss -40 C)
set gmF [expr {[D gmid_pfol]*$If2}]
set tss [list 0 [D vthp_vbs(ss,-40,0)] 0.5 [D vthp_vbs(ss,-40,0.5)] 1.0 [D vthp_vbs(ss,-40,1.0)] 1.5 [D vthp_vbs(ss,-40,1.5)]]
set Flo_ss [folout $tss 0 $VLO]
set vovb [expr {$Flo_ss - [vthbs $tss [expr {$VDD - $Flo_ss}]]}]
# (by the square law at ss -40 C the overdrive is only [fmt $vovb] V there: the
# law gives [fmt [expr {0.5*3*$gmF/($kpP*max($vovb,0.05))}]] um; the width is the prototype's, where the
# p1 residual was measured: 3 um 30 mV, 5 um 5 mV at 35 ns, tt)
set wb 6.5
v2 bot_w_um $wb um "bottom switch W: measured on the prototype (p1 residual 30 mV at 3 um, 5 mV at 5 um); square law at ss -40 C: L 3 gm_F/(kp Vov), Vov = [fmt $vovb] V"
v2 bot_l_um 0.5 um "bottom switch L (rated: gate swings 0..3.3 V)"
v2 rated_ln_um 0.6 um "nmos L wherever the gate swings 0..3.3 V (process spec 2.4: VGS 3.3 V for L >= 0.6 um)"
v2 rated_lp_um 0.5 um "pmos L wherever the gate swings 0..3.3 V (process spec 2.5: L >= 0.5 um)"
v2 sw_w_small_um 1.0 um "small switches W: the comparator's latch switches, tails and equalizer, the write amplifier's input switches, the bias gate"
v2 sw_w_pull_um 0.6 um "pull-up of the gated bias line and park switch of the write line W"
v2 cmp_hold_w_um 0.3 um "comparator pmos-tail hold-down W (minimum)"
v2 cmp_latch_p_w_um 2.0 um "comparator latch pmos W"
v2 wa_out_w_um 2.0 um "write amplifier output transmission gate W"
v2 top_w_um 1.5 um "top switches W (vref and vg sides): hold the top while the plate is precharged"
v2 top_l_um 0.6 um "top switches L (rated)"
v2 rst_w_um 0.6 um "amplifier reset switch W: small, its charge lands on C3 as a word constant"
v2 boost_w_um 0.3 um "follower-node lift at the search start: a weak pmos from VDD (gate preb), ~5 uA in saturation: ~50 fF by 1 V in 10 ns; a wide precharge switch drove the follower in strong inversion (a crowbar: 80 uA per word measured); from vpre it lacked headroom at the top of the range"
v2 boost_l_um 4 um "follower-node lift L"
v2 prep_w_um 3.0 um "plate precharge W: 250 fF by 1.5 V in 8 ns"
v2 pre_l_um 0.5 um "precharge L (rated)"
v2 sen_w_um 0.6 um "sense switch W (follower outputs onto the column's sense lines while writing)"
v2 sen_l_um 0.5 um "sense switch L (rated)"
# storage: switch at the rated L (its gate swings 0..3.3 V), half-width dummy
v2 sw_w_um 0.6 um "storage switch W"
v2 sw_l_um 0.6 um "storage switch L: rated for VGS 3.3 V (process spec 2.4: L >= 0.6 um)"
v2 sd_w_um 0.4 um "storage dummy W: 2/3 of the switch (prototype, Cs 296 fF: W 0.3 left -0.6..-3.1 mV, 0.45 +0.5..+1.5 mV after the write; the write amplifier's high output impedance takes less than half the channel charge)"
v2 cs_side_um 14 um "Cs side: 296 fF: the pedestal measured 3-5 mV on 151 fF with the half-width dummy; follower gate share k = Cg/(Cg + Cs) ~ 0.04"
# comparator: its offset only matters below it (a wrong sign reads -|d|); the
# 10 mV step needs 4 sigma at the followers below Af x 10 mV
set sig_c2max [expr {$Af*$LIM(resolved_mV)/$Zcmp}]
set Lc2 2.0
set Wc2 [ceilto [expr {2*$avtn**2/($sig_c2max**2*0.8)/$Lc2}] 2.0]
v2 cmp_in_w_um $Wc2 um "preamp pair W: 2 Avt_n^2/(0.8 sigma^2) / L, sigma = Af resolved/$Zcmp = [fmt $sig_c2max] mV at the followers (the pair takes 80 % of the variance; at 10/2, 2.3 mV)"
v2 cmp_in_l_um $Lc2 um "preamp pair L"
check "v2 comparator pair offset sigma at the followers (mV)" [expr {sqrt(2)*$avtn/sqrt($Wc2*$Lc2)}] <= [expr {sqrt(0.8)*$sig_c2max}] mV "the 10 mV step decided right at $Zcmp sigma"
v2 cmp_tail_w_um 0.65 um "preamp tail W (mirror of the vbc diode)"
v2 cmp_tail_l_um 8 um "preamp tail L"
v2 cmp_i_A 0.25e-6 A "preamp tail reference current"
v2 cmp_on_x 2 - "preamp tail, static, x the reference: 0.5 uA (fast enough with L 2 loads; gated on at 2 uA for the decision it kicked the shared bias line and decided by the previous search)"
v2 cmp_ld_w_um 0.6 um "preamp diode load W"
v2 cmp_ld_l_um 2 um "preamp load L: fast enough to settle in the decision's window (at L 8, main's, the preamp's outputs moved 4.6 mV for 14 mV in after 8 ns in the prototype: the latch decided on its own offset); its Vt mismatch x gm_d/gm_in ~ 0.13 at the input"
v2 cmp_lc_w_um 0.3 um "preamp cross-coupled load W: r = 0.5 of the diode (0.6/0.3 at the minimum W; r = 0.6 latched the preamp in the prototype)"
v2 cmp_latch_w_um 2 um "latch nmos W"
v2 cmp_latch_l_um 1 um "latch nmos L"
# word amplifier: feedback factor beta = C3/(C3 + 4 C + Cin); slews a winner's
# 1.2 V in a quarter of the integrate phase, settles in 5 tau in the rest (ss
# 85 C): at 11 uA (a third, 4 tau) the prototype's output still moved 21 mV
# (tt) and 40 mV (ss 85) in the last 20 ns at full scale
set beta2 [expr {$c3t/($c3t + 4*$C2u + 30e-15)}]
set Tint2 77e-9
set CL2 [expr {$c3t*(1-$beta2) + 50e-15}]
set gm2 [expr {5*$CL2/($beta2*$Tint2*0.75)}]
set Isr2 [expr {4*$CL2*$FSIN/$Tint2}]
set Iota2 [expr {2*$gm2/([gmid n 0.5]*[D gmid_n(ss,85,0.5)]/[D gmid_n(0.5)])}]
set Iota2r $Iota2
set Iota2 [ceilto [expr {max($Iota2, $Isr2)}] 1e-6]
v2 ota_i_A $Iota2 A "word amplifier tail: max(2 gm/(gm/Id) = [fmt $Iota2r], slew 4 CL FS/t_int = [fmt $Isr2]), gm = 5 CL/(beta 3/4 t_int), beta = [fmt $beta2], CL = [fmt $CL2] F"
v2 ota_tail_w_um [expr {$S(ota_tail_w_um)*$Iota2/$Iota}] um "tail W (the main OTA's density)"
v2 ota_tail_l_um $S(ota_tail_l_um) um "tail L"
v2 ota_in_w_um 16 um "input pair W (its offset is stored on the capacitors: no area for matching)"
v2 ota_in_l_um 1 um "input pair L"
foreach k {ncas pcas pmir} {
    v2 ota_${k}_w_um [ceilto [expr {$S(ota_${k}_w_um)*$Iota2/$Iota}] 0.1] um "OTA $k W at the main OTA's density"
    v2 ota_${k}_l_um $S(ota_${k}_l_um) um "OTA $k L"
}
# column write amplifier (one per column, eight words): folded cascode, one
# stage, input offset stored on caz; auto-zero through replica followers
v2 wa_i_A 2e-6 A "write amplifier tail (writes only)"
foreach {k v u e} {wa_tail_w_um 2 um "tail W (mirror of its diode)" wa_tail_l_um 2 um "tail L" wa_in_w_um 4 um "pair W" wa_in_l_um 1 um "pair L"
    wa_fold_x 2 - "folding sources, x the follower source (2 uA each: a mirror of vbp)" wa_cas_w_um 4 um "pmos cascode W (L 1, gate vcp)"
    wa_ld_w_um 2 um "nmos mirror W (the write line reaches 0.2 V)" wa_ld_l_um 2 um "nmos mirror L"
    wa_caz_um 12 um "auto-zero caps side (one per input)" wa_sense_x 4 - "auto-zero replica followers: x the follower's W and current (same density)"
    wa_sw_w_um 0.6 um "auto-zero switches W (twins: their charge cancels between the inputs)"} { v2 $k $v $u "write amplifier: $e" }
# candidate B's column follower (the search operand buffered once per column)
v2 col_fol_w_um [expr {8*20}] um "B: column replica follower W (eight words' plates)"
v2 col_fol_l_um 0.5 um "B: column follower L"
v2 col_bias_x 8 - "B: column follower bias, x follower bias"
# levels and phases
set Fmax2 [folout [list 0 [D vthp_vbs(ss,-40,0)] 0.5 [D vthp_vbs(ss,-40,0.5)] 1.0 [D vthp_vbs(ss,-40,1.0)] 1.5 [D vthp_vbs(ss,-40,1.5)]] 0 $VHI]
v2 vpre_V [expr {ceil(($Fmax2 + 0.2)*20)/20.0}] V "precharge level: the highest follower output ([fmt $Fmax2] V, 1.5 V in, ss -40, table model) + 0.2 V"
v2 park_V $S(park_V) V "write line between writes"
v2 vbw_V $VDD V "write amplifier enable level"
foreach {k v e} {t_dec_ns 28 "precharge (11.5 ns), follower settling and the comparator's preamp (enabled from the search start) before the decision: at 20 ns the preamp had built ~0.5 x its input on the latch and the latch's offset decided ~half the 10 and 20 mV steps of a Monte Carlo"
    t_bot_ns 40 "p1: plate on the larger follower, top on vref (at 25 ns the plate's residual from the precharge left a level-dependent reading of 25 mV per element, at 40 ns 7 mV)" t_vg_ns 10 "p1 with the top on vg (amplifier in reset: its offset stored); the reset's release is the sample, p1 opens 5 ns later"
    t_int_ns 77 "p2: plate on the smaller follower (integrate); the output is read at its end, before p2 opens" t_search_ns 200 "search period of the benches"
    t_eq_ns 14 "the comparator's latch released from its equalizer this long before the decision (8 ns: the preamp's difference had not built up)"
    t_az_ns 400 "write: auto-zero" t_wr_ns 600 "write: loop on"
    t_bst_ns 0 "a second lift of the follower nodes as p2 closes: with 3 and 6 ns the output drifted more, off"} { v2 $k $v ns $e }
set tsearch2 [expr {[dict get $V2 t_dec_ns] + 1.5 + [dict get $V2 t_bot_ns] + [dict get $V2 t_vg_ns] + 5.0 + 1.0 + [dict get $V2 t_int_ns]}]

# --- budget checks of element v2 (a miss is a row of spec/open.tcl, view hand,
# corner element_v2) ---
# search: sample + integrate + the WTA's decision on its extracted netlist
# (46-50 ns measured in CI, pex-sim, issue 18's text; its reset released 15 ns
# before the integrate phase ends, as on main)
set twta_x 50.0
set tsx [expr {$tsearch2 + $twta_x - 15.0}]
check "v2 search time at ss 85 C: phases [fmt $tsearch2] + extracted WTA $twta_x - 15 overlap (ns)" $tsx <= $LIM(t_decision_ns) ns "decision row" {decision t_decision_ns element_v2}
# device ratings: every device whose gate swings 0..3.3 V (logic and phase
# nets) at L >= 0.6 (nmos) / 0.5 (pmos), process spec sections 2.4, 2.5
namespace eval ::proto {}
source [file join $here proto lib.tcl]
set P2 [dict merge $V2 [dict create cand C loop 1 c1_scale 1.0 vdd_V $VDD vref_V $Vref bias_vcn_V $S(bias_vcn_V) bias_vcp_V $S(bias_vcp_V) logic_n_w_um $S(logic_n_w_um) logic_p_w_um $S(logic_p_w_um)]]
set net2 [proto::netlist $P2]
set digital {we web seb preb clk clkb p1b p2b tz tzb rst en enb az azb wen wenb q qb ln lp outp outn y a}
set bad_l {}
foreach line [split $net2 \n] {
    if {![regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) sg13_hv_(nmos|pmos) w=([0-9.e+-]+)u l=([0-9.e+-]+)u} $line -> nm d g s b ty w l]} continue
    if {$g in $digital && $l < ($ty eq "nmos" ? 0.6 : 0.5) - 1e-9} { lappend bad_l "$nm ($ty, gate $g, L $l)" }
    # (0.6 / 0.5 here are the process specification's figures, the check's limit; the sizes are rated_ln/lp)
}
check "v2 devices with a 0..3.3 V gate below the rated L" [llength $bad_l] <= 0 - "[join $bad_l {, }]"
# floor plan, packing calibrated on the drawn cells (sizing/packing_data.tcl,
# sizing/packing.tcl): device rows with their rings at the mean packing of
# the drawn rows (ota, slice, wta), the MiM at c12's packing (dummy ring), the
# capacitors over the rows (MiM sits above Metal5; not yet drawn anywhere, so
# the larger of the two, not the sum, is the floor plan's assumption)
namespace eval ::pk { source [file join [file dirname [info script]] packing_data.tcl] }
set rp [expr {([set ::pk::pack(ota,rowpack_ring_all)] + [set ::pk::pack(slice,rowpack_ring_all)] + [set ::pk::pack(wta,rowpack_ring_all)])/3.0}]
set mp [set ::pk::pack(c12,packing_mim)]
set devfp {}
foreach x {n p} { foreach k {x0 px hy} { dict set devfp fp_${x}_$k [D fp_${x}_$k] } }
proc outl2 {net cell} { proto::outline $net $cell $::devfp }
proc mim2 {net cell} { proto::mim $net $cell }
set el_dev [outl2 $net2 pel]; set el_mim [mim2 $net2 pel]
set el_area [proto::floorplan $el_dev $el_mim $rp $mp]
note "v2 area" "element: device outlines [fmt $el_dev] um2 / row packing [fmt $rp] = [fmt [expr {$el_dev/$rp}]] um2; MiM [fmt $el_mim] um2 / [fmt $mp] = [fmt [expr {$el_mim/$mp}]] um2; the larger: [fmt $el_area] um2"
check "v2 element area, calibrated floor plan (um2)" $el_area <= 1200.0 um2 "1,200 um2 per element (0.05 mm2 for 8 x 4 with the periphery)" {area area_mm2 element_v2}
# the word: amplifier, C3, reset, bias gate (pword minus its four elements);
# the columns: write amplifier, park and sense pull-ups (four, shared by 8
# words); WTA, decoder and encoder: their cells' outlines at the same packing
set wd_dev [expr {[outl2 $net2 pword] - 4*$el_dev}]
set wd_area [expr {max($wd_dev/$rp, ([mim2 $net2 pword])/$mp)}]
set col_area [expr {([outl2 $net2 pcol])/$rp + [mim2 $net2 pwamp]/$mp}]
# outlines of the drawn cells' devices (xschem/cells.tcl): sizing/packing.tcl's model
source [file join $here packing.tcl]
foreach x {n p} { foreach k {x0 px hy} { set packing::dev(fp_${x}_$k) [D fp_${x}_$k] } }
proc cellout {c} { dict get [packing::cellsum $::cells $c] outline }
set per_area [expr {([cellout wta8] + [cellout dec3to8] + [cellout enc8to3])/$rp}]
set arr2 [expr {(32*$el_area + 8*$wd_area + 4*$col_area + $per_area)*1e-6}]
note "v2 area" "array: 32 elements [fmt [expr {32*$el_area}]], 8 words [fmt [expr {8*$wd_area}]], 4 columns [fmt [expr {4*$col_area}]], WTA + decoder + encoder [fmt $per_area] um2 = [fmt $arr2] mm2 (wta8 as drawn: [set ::pk::pack(wta8,bbox_um2)] um2)"
check "v2 8 x 4 array area, calibrated floor plan (mm2)" $arr2 <= 0.05 mm2 "the brief's 0.05 mm2" {area area_mm2 element_v2}
# current per word, back-to-back at one search per t_search: followers, word
# amplifier, preamps, precharge (the used plate from the smaller follower's
# level, all operands at the range bottom: the worst pattern; the follower
# nodes from their level), phase drivers (gate charge of the word's phase
# nets), the WTA's share (word_current on main: 2.7 / 2.6 / 3.0 uA) and the
# bias references' share
set f2 [expr {1.0/([dict get $V2 t_search_ns]*1e-9)}]
set Flo2 [folout [list 0 [D vthp_vbs(tt,27,0)] 0.5 [D vthp_vbs(tt,27,0.5)] 1.0 [D vthp_vbs(tt,27,1.0)] 1.5 [D vthp_vbs(tt,27,1.5)]] 0 $VLO]
set Ipre2 [expr {4*$C2u*([dict get $V2 vpre_V] - $Flo2)*$f2}]
set cg [expr {[D cgg_n]*1e-12}]
set Cph [expr {4*(4*$wb*0.5 + 4*1.5*0.6 + 2*[dict get $V2 prep_w_um]*0.5 + 2.5)*$cg}]
set Idrv2 [expr {1.3*$Cph*$VDD*$f2}]
set Iboost2 [expr {8*5e-6*11.5/[dict get $V2 t_search_ns]}]
set Iw2 [expr {8*$If2 + $Iboost2 + $Iota2 + 4*[dict get $V2 cmp_i_A]*[dict get $V2 cmp_on_x] + $Ipre2 + $Idrv2 + 3.0e-6 + ($If2 + $Iota2 + [dict get $V2 cmp_i_A])/8}]
note "v2 current" "per word: followers [fmt [expr {8*$If2*1e6}]] (+ boost [fmt [expr {$Iboost2*1e6}]]), amplifier [fmt [expr {$Iota2*1e6}]], preamps [fmt [expr {4*[dict get $V2 cmp_i_A]*[dict get $V2 cmp_on_x]*1e6}]], precharge [fmt [expr {$Ipre2*1e6}]] (operands at [fmt $VLO] V), drivers [fmt [expr {$Idrv2*1e6}]] (phase nets [fmt $Cph] F), WTA 3.0, bias share [fmt [expr {($If2 + $Iota2 + [dict get $V2 cmp_i_A])/8*1e6}]] uA; limit $LIM(i_word_uA) uA"
check "v2 supply current per word, back-to-back, worst pattern (uA)" [expr {$Iw2*1e6}] <= 20.0 uA "the brief's 20 uA (the row's limit is $LIM(i_word_uA))" {current i_word_uA element_v2}
# word L1 error sigma (the spread over mismatch, at the Monte Carlo's largest
# vector: L1 1.2 V, 0.3 V per element): per element the selected capacitor's
# mismatch against C3 (sigma(dC/C) x |d|) and the stored value's error (the
# write loop's residual and the pedestal's spread: ~0.6 mV, the prototype's
# written values), four elements; and C3's own mismatch, a word gain x L1
set sC [expr {[D acmim]/100.0/$c2side}]
set sC3 [expr {[D acmim]/100.0/[dict get $V2 c3_side_um]}]
set s_st 0.6
set s_el [expr {sqrt(($sC*300.0)**2 + $s_st**2)}]
set s_w2 [expr {sqrt(4*$s_el**2 + ($sC3*1200.0)**2)}]
check "v2 word L1 error sigma at L1 1.2 V (mV)" $s_w2 <= 3.0 mV "four elements (C mismatch at 0.3 V, stored value 0.6 mV) and C3's mismatch x L1" {wta_margin wta_yield_pct element_v2}
# sizes.tcl again, now with the v2_* sizes (section 7 wrote it for cells_db)
write_sizes $opt(-sizes)
# the estimates the prototype's measurements are held against (sizing/proto/table.tcl),
# beside sizes.tcl
set est [open [file join [file dirname $opt(-sizes)] v2_estimates.tcl] w]
puts $est "# v2_estimates.tcl - GENERATED by sizing/hand.tcl section 8; do not edit."
puts $est "# Hand estimates of element v2, the independent check of the prototype's figures."
foreach {k v c} [list gain [expr {$Af*$C2u/[cmim [dict get $V2 c3_side_um]]}] "operand to output: Af C/C3" \
        i_word_uA [fmt [expr {$Iw2*1e6}]] "back-to-back, operands at range_lo, tt" \
        l1_sigma_mV [fmt $s_w2] "word L1 error sigma" el_area_um2 [fmt $el_area] "element floor plan" \
        arr_area_mm2 [fmt $arr2] "8 x 4 floor plan" t_search_ns [fmt $tsx] "search with the extracted WTA" \
        rowpack [fmt $rp] "row packing (drawn rows with rings)" mimpack [fmt $mp] "MiM packing (c12)"] {
    puts $est [format "set est(%s) %s ;# %s" $k [fmt $v] $c]
}
close $est

# =============================================================================
# output
# =============================================================================

# keyed checks through the open list (beside the spec unless -open names one; none if absent)
source [file join $here .. scripts open_list.tcl]
if {$opt(-open) eq ""} { set opt(-open) [file join [file dirname $opt(-spec)] open.tcl] }
set OPENROWS [expr {[file exists $opt(-open)] ? [openlist::load $opt(-open) $opt(-spec)] : {}}]
set RUN [openlist::run]
set bad 0; set nopen 0
set lines {}
lappend lines "| size | value | unit | equation |" "|---|---|---|---|"
foreach s $SIZES { lassign $s k v u e; lappend lines "| $k | [fmt $v] | $u | $e |" }
lappend lines "" "| requirement | value | need | margin | ok | why |" "|---|---|---|---|---|---|"
foreach c $CHECKS {
    lassign $c w v op need u m ok why key
    if {$key eq ""} {
        set verdict [expr {$ok ? "yes" : "NO"}]
    } else {
        lassign $key kid kfig kcorner
        if {$kcorner eq ""} { set kcorner nominal }
        set verdict [openlist::judge $OPENROWS $kid $kfig hand $kcorner $RUN $ok [fmt $v]]
        if {$verdict eq "PASS"} { set verdict yes } elseif {$verdict eq "FAIL"} { set verdict NO }
    }
    if {$verdict eq "OPEN"} { incr nopen } elseif {$verdict ne "yes"} { incr bad }
    lappend lines "| $w | [fmt $v] | $op [fmt $need] | [fmt $m] | $verdict | $why |"
}
lappend lines "" "Notes:"
foreach n $NOTES { lappend lines "- [lindex $n 0]: [lindex $n 1]" }
if {!$opt(-quiet)} { puts [join $lines \n] }
set doc [open $opt(-doc) w]
puts $doc "# Sizing report (generated by \`make sizing\` from sizing/hand.tcl; do not edit)\n"
puts $doc "Device data: [file tail $opt(-dev)], measured by sizing/devchar.tcl with ngspice on the kit's models."
puts $doc "Limits: spec/spec.tcl. Architecture and reasoning: sizing/hand.tcl comments and docs/design.md.\n"
puts $doc [join $lines \n]
close $doc
puts "sizing: [expr {[llength $CHECKS]-$bad-$nopen}] passed, $bad failed, $nopen open"
exit [expr {$bad > 0}]

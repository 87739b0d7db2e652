# Kenmatch specification table: the single source for every check.
# A Tcl list of rows, read as data (never evaluated). Each row:
#   id       short name used by benches and the checker
#   brief    the brief's wording of the figure, printed beside the limit
#   checks   list of {figure op limit ?scope?}; op is <= or >=; scope is
#            "corner" (every PVT corner run), "mc" (Monte Carlo runs only),
#            "nominal" (typical corner only) or "all" (default: corner)
#   unit     unit of the figure and limit
#   bench    the bench (results file prefix) that measures it
#   cond     measurement conditions
#   revised  "no", or the milestone-1 engineering reason for a revised limit
#   views    (optional) the views the row is judged in: default schematic extracted
# Figures not yet met stand on spec/open.tcl (scripts/open_list.tcl), never here.
# One entry is not a row: {conditions {...}}, the conditions every bench, CI script, CACE
# datasheet, cross-view check and extraction reads (spec_check::conditions); a unit test
# (tests/unit/consistency.test, scripts/spec_consistency.tcl) compares every consumer with it.
# Limits are fixed after milestone 1 (2026-12-16). See docs/sizing.md.
{
  id range  brief "Input and stored range: 0.3 to 1.5 V"
  checks {{range_lo <= 0.3} {range_hi >= 1.5}}
  unit V  bench absdiff_range
  cond "widest operand window over which the cell stays valid (follower and comparator in their operating region, NL row met); VDD 3.3 V"
  revised no
}
{
  id nonlinearity  brief "|Va-Vb| transfer nonlinearity: <= 1 % of full scale"
  checks {{nl_pct <= 1.0}}
  unit "% FS"  bench absdiff_transfer
  cond "Va, Vb each 0.3..1.5 V grid; out vs |Va-Vb| against best straight line; FS = output span at |Va-Vb| = 1.2 V"
  revised no
}
{
  id asymmetry  brief "Asymmetry, |Va-Vb| against |Vb-Va|: <= 5 mV"
  checks {{asym_mV <= 5.0 all}}
  unit mV  bench absdiff_transfer
  cond "worst |out(Va,Vb) - out(Vb,Va)| over the 0.3..1.5 V grid plus pairs 10 mV apart, input-referred by the fitted gain; below the resolved difference the sign is not resolved by definition; MC 40 samples at tt"
  revised no
}
{
  id resolution  brief "Smallest resolved difference: 10 mV"
  checks {{resolved_mV <= 10.0 all}}
  unit mV  bench absdiff_resolution
  cond "smallest input step whose output step exceeds 3 x (offset spread + rms noise), output-referred; steps at |Va-Vb| = 0 and mid-range; MC 40 samples at tt (offset spread = sigma over samples)"
  revised no
}
{
  id wta_margin  brief "WTA: correct winner when the runner-up distance exceeds the winner's by >= 20 mV"
  checks {{wta_margin_mV <= 20.0 corner} {wta_yield_pct >= 95.0 mc}}
  unit "mV / %"  bench wta_resolution
  cond "8 words, every loser at the margin above the winner (worst near tie), winner L1 0..1.2 V; corners: the smallest margin resolved with the decision inside the WTA's budget t_wta (20 ns, sizing/sizes.tcl), the margin swept down from the largest, each level right in DC and in its transients (winner at both ends of the row) within the budget; MC: fraction of samples with the correct winner at 20 mV (DC)"
  revised no
}
{
  id decision  brief "Search decision: <= 200 ns"
  checks {{t_decision_ns <= 200.0}}
  unit ns  bench search_timing
  cond "from search start (precharge) to the last VDD/2 crossing of the win lines, the address and valid, with the end state one-hot on the expected winner, the address encoding it and valid high (else 1000 ns); worst pattern of the run (CI: two patterns at typical, one at each extreme; make array: every pattern of tests/cases at the three CI corners)"
  revised no
}
{
  id droop  brief "Stored-value droop: <= 5 mV in 1 ms at 85 C"
  checks {{droop_mV <= 5.0}}
  unit mV  bench store_droop
  cond "write 0.3, 0.9, 1.5 V, hold 1 ms; |V(1 ms) - V written| including the injection pedestal; worst value"
  revised no
}
{
  id current  brief "Supply current: <= 20 uA per word"
  checks {{i_word_uA <= 40.0}}
  unit uA  bench word_current
  cond "VDD current of one word over back-to-back searches of 190 ns (5.26 M searches/s), averaged over the second: the word's L1 cell, its precharge supply (a regulator from VDD), its phase drivers (two-inverter buffers from VDD, the word's share), the WTA's share (wta8 / 8), the bias references / 8; worst of four operand patterns; idle current (no search running) reported beside it as i_idle_uA"
  revised "20 -> 40 uA, a factor of 2, the most a revision may take (it stood at 50 before, a factor of 2.5 the rule does not allow). A floating-gate value needs no buffer; a value held on cap_cmim is read through a follower whose source, with C1/C2's bottom plates, the word recharges every search. Measured on the element as built (word_current, schematic, worst pattern: all operands at 0.3 V, tt / ss-wcs-85 / ff-bcs--40): 66.4 / 58.0 / 78.8 uA, of which precharge 31.8 / 24.1 / 43.0, the L1 cell's static and switching current (8 followers 10, OTA 7, comparator preamps 1, logic) 26.1 / 25.9 / 26.4, phase drivers 4.7 / 4.3 / 5.3, WTA share 2.7 / 2.6 / 3.0, bias share 1.0; idle, no search running: 21.6 / 21.8 / 21.6 uA. 20 uA cannot hold even the static floor of this element (followers, OTA, preamps, WTA and bias: ~21 uA idle); 40 leaves room for what a prototype study with the kit's models measured on a decide-first element (one small follower per element, 100 fF C1/C2: 14-18 uA per word before a real comparator) plus the drivers, WTA and bias (~9 uA counted here). The element as built does not meet it: the row stands on spec/open.tcl until element v2."
}
{
  id area  brief "Array area: <= 0.05 mm2"
  checks {{area_mm2 <= 0.065 nominal}}
  unit mm2  bench array_area
  cond "bounding box of the 8 x 4 array layout (GDS); milestone 1 held the hand estimate"
  revised "0.05 -> 0.065 mm2. The kit has no floating gate: each stored value is read through a PMOS follower, and the follower pair's mismatch enters the asymmetry row as 2*dVth/Af. Holding asymmetry <= 5 mV at 3.5 sigma (A_VT,p = 4.47 mV*um, Af = 0.75, both measured) needs ~276 um2 per follower, two per element; milestone 1's estimate with C1/C2 over the devices was 0.056 mm2 and the limit added 15 % layout uncertainty. Since then (2026-12-16): the hand estimate counting every device of the cells with the kit generator's outlines is 0.076 mm2, and the element as laid out (slice 19,731 um2 + store 912 um2 drawn, capacitors beside the devices) would tile to ~0.72 mm2; no array layout exists, so the row is not measured and stands on spec/open.tcl until element v2 is laid out compactly."
  views layout
}
{
  conditions {
    kit             ihp-sg13g2
    supply_V        3.3
    mos_corners     {mos_tt mos_ss mos_ff mos_sf mos_fs}
    cap_corners     {cap_typ cap_bcs cap_wcs}
    temps_C         {-40 27 85}
    typical         mos_tt.cap_typ.27
    ci_corners      {mos_tt.cap_typ.27 mos_ss.cap_wcs.85 mos_ff.cap_bcs.-40}
    cap_pairing     {mos_tt cap_typ mos_ss cap_wcs mos_ff cap_bcs}
    mc_samples      40
    mc_corner       mos_tt.cap_typ.27
    mc_seed         11
    mc_fault_samples 4
    xview_l1_tol_mV 5.0
    xview_wta_tol_mV 0.125
    indep_tol       0.15
    extraction      {tool magic mode c cthresh_fF 0 coupling 1}
    resolution      {range_lo 0.001 range_hi 0.001 nl_pct 0.01 asym_mV 0.01 resolved_mV 0.1 wta_margin_mV 0.1 wta_yield_pct 0.1 t_decision_ns 0.1 droop_mV 0.01 i_word_uA 0.1 area_mm2 0.001}
    nonnegative     {nl_pct asym_mV resolved_mV wta_margin_mV wta_yield_pct droop_mV area_mm2 i_*_uA ipre_*_uA t_*_ns period_ns}
  }
}

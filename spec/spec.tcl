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
  cond "8 words, every loser at the margin above the winner (worst near tie), winner L1 0..1.2 V; MC: fraction of samples with the correct winner at 20 mV"
  revised no
}
{
  id decision  brief "Search decision: <= 200 ns"
  checks {{t_decision_ns <= 200.0}}
  unit ns  bench search_timing
  cond "from search start (reset edge) to the winner's output crossing VDD/2 with all losers below, worst pattern"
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
  checks {{i_word_uA <= 50.0}}
  unit uA  bench word_current
  cond "VDD current of one word averaged over back-to-back search cycles, precharge charge included (bias generation shared, counted per word)"
  revised "20 -> 50 uA. A floating-gate value needs no buffer; a value on cap_cmim must be buffered every search, and the buffer must move the sampling capacitors' bottom plates. Each search recharges 8 bottom-plate nodes per word (C1/C2 plus the follower source, ~0.67 pF each, C1 sized by the asymmetry row) by ~0.77 V to the precharge level: ~22 uA at 190 ns per search, on top of the OTA (7), followers (10), WTA (3) and comparators (~3): 44.4 uA in the hand analysis (docs/sizing.md), +13 % margin. Holding 20 uA would need ~2x slower searches or ~5x worse asymmetry."
}
{
  id area  brief "Array area: <= 0.05 mm2"
  checks {{area_mm2 <= 0.065 nominal}}
  unit mm2  bench array_area
  cond "bounding box of the 8 x 4 array layout; milestone 1 holds the hand estimate"
  revised "0.05 -> 0.065 mm2. The kit has no floating gate: each stored value is read through a PMOS follower, and the follower pair's mismatch enters the asymmetry row as 2*dVth/Af. Holding asymmetry <= 5 mV at 3.5 sigma (A_VT,p = 4.47 mV*um, Af = 0.75, both measured) needs ~276 um2 per follower, two per element; with C1/C2 over the devices the hand estimate is 0.056 mm2 (docs/sizing.md). Trading that area for larger C1/C2 instead breaks the 200 ns search (settling scales with C), and the asymmetry, timing and current rows serve the user's matching directly; the limit adds 15 % layout uncertainty to the estimate."
}

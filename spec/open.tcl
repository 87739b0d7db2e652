# Kenmatch open list: every figure not yet met, one row each. Read as data (never evaluated)
# by scripts/open_list.tcl; every gate that holds a figure against a limit judges it through
# this list (spec_check, the hand analysis, the array's and the views' criteria, the coverage
# step of `make test`). A listed figure that misses prints OPEN and does not fail the run; any
# other miss fails it; a listed figure that now passes fails the run until its row is taken
# off. `make release` refuses while a row stands. DRC, LVS, the guard ring and the LEF check
# never read this list. Keys:
#   row       spec row id (spec/spec.tcl) or acceptance criterion (scripts/open_list.tcl)
#   figure    the figure that misses
#   view      schematic | extracted | layout | behavioural | hand (the hand analysis)
#   corners   corner labels, mcN labels or glob patterns where it misses (a check judged at a
#             scope, not a corner, uses the scope's CI corner: nominal = mos_tt.cap_typ.27)
#   runs      the make targets whose checks this row covers (test = CI)
#   measured  the measured value with bench, corner and netlist, or "not measured"
#   limit     the limit it is held against
#   closes    what closes it
{
  row current  figure i_word_uA  view schematic
  corners {mos_tt.cap_typ.27 mos_ss.cap_wcs.85 mos_ff.cap_bcs.-40}  runs {test array}
  measured "66.4 / 58.0 / 78.8 uA at tt / ss-wcs-85 / ff-bcs--40 (word_current, schematic, worst pattern all operands at 0.3 V; precharge 31.8 / 24.1 / 43.0, L1 cell 26.1 / 25.9 / 26.4, drivers 4.7 / 4.3 / 5.3, WTA share 2.7 / 2.6 / 3.0, bias share 1.0; idle 21.6 / 21.8 / 21.6 uA)"
  limit "<= 40 uA"
  closes "element v2 (issue 15): one small follower per element, small C1/C2 with no full-swing precharge, biases gated between searches; measured by word_current in CI"
}
{
  row current  figure i_word_uA  view hand
  corners {nominal}  runs {test sizing}
  measured "48.3 uA mid-range operands, 61.4 uA all operands at 0.3 V (sizing/hand.tcl, section 7)"
  limit "<= 40 uA"
  closes "element v2's hand analysis (issue 15)"
}
{
  row current  figure i_word_uA  view extracted
  corners {mos_tt.cap_typ.27 mos_ss.cap_wcs.85 mos_ff.cap_bcs.-40}  runs {test}
  measured "not measured: no extracted word (only the store, OTA, C1/C2 block, slice and WTA tiles are laid out)"
  limit "<= 40 uA"
  closes "element v2 and its word laid out and extracted (issues 17, 18), word_current on the extracted netlist in pex-sim"
}
{
  row area  figure area_mm2  view hand
  corners {nominal}  runs {test sizing}
  measured "0.0762 mm2 (sizing/hand.tcl: every device with the kit generator's outline + 1 um, capacitors over devices, 20 % wiring)"
  limit "<= 0.065 mm2"
  closes "element v2 (issue 15): an element of <= 1,200 um2"
}
{
  row area  figure area_mm2  view layout
  corners {mos_tt.cap_typ.27}  runs {test}
  measured "not measured: no array layout (the element as laid out, slice 19,731 + store 912 um2, would tile to ~0.72 mm2)"
  limit "<= 0.065 mm2"
  closes "the array laid out by one generator (issue 18): the bounding box from the GDS"
}
{
  row wta_margin  figure wta_margin_mV  view schematic
  corners {mos_tt.cap_*.-40 mos_ss.cap_*.-40 mos_ss.cap_*.27}  runs {array}
  measured "25 mV at tt/-40, ss/-40 and ss/27 (any cap corner: the WTA holds no capacitor): right in DC down to 5 mV, but 20 mV decides in 20.98 / 25.6 / 22.48 ns against the 20 ns budget (wta_resolution, schematic, full point set, 2026-12-17); 20 mV inside the budget at every other MOS corner and temperature (ss/85 19.09, fs/27 19.55 ns)"
  limit "<= 20 mV inside t_wta = 20 ns"
  closes "a faster WTA decision at 20 mV when cold and at ss: gain ahead of the WTA (element v2's word amplifier, issue 15)"
}
{
  row wta_margin  figure wta_margin_mV  view extracted
  corners {mos_tt.cap_typ.27 mos_ss.cap_wcs.85 mos_ff.cap_bcs.-40}  runs {test}
  measured "30 / 30 / 30 mV at tt / ss-wcs-85 / ff-bcs--40 (wta_resolution, extracted wta/wta_tail/wta8 tiles, CI set): right in DC down to 10 mV; 25 mV decides in ~25 ns, 20 mV in 34.8 / 35.6 / 34.8 ns against the 20 ns budget"
  limit "<= 20 mV inside t_wta = 20 ns"
  closes "the WTA tiles' parasitics on vk, wb and vc (the extracted tile decides 20 mV in ~35 ns against ~17-19 ns in schematic): a tighter tile, or gain ahead of the WTA (element v2, issue 15)"
}
{
  row wta_margin  figure wta_yield_pct  view extracted
  corners {mc40.mos_tt.cap_typ.27}  runs {test}
  measured "not measured: no Monte Carlo on the extracted netlist"
  limit ">= 95 %"
  closes "Monte Carlo of the extracted WTA (mismatch libraries on the extracted devices) in pex-sim"
}
{
  row asymmetry  figure asym_mV  view extracted
  corners {mc40.mos_tt.cap_typ.27}  runs {test}
  measured "not measured: no Monte Carlo on the extracted netlist (corners: pex-sim, measured)"
  limit "<= 5 mV"
  closes "Monte Carlo of the extracted element in pex-sim (issue 17)"
}
{
  row resolution  figure resolved_mV  view extracted
  corners {mos_tt.cap_typ.27 mos_ss.cap_wcs.85 mos_ff.cap_bcs.-40 mc40.mos_tt.cap_typ.27}  runs {test}
  measured "not measured: absdiff_resolution does not run on the extracted netlist"
  limit "<= 10 mV"
  closes "the resolution bench on the extracted element v2 (issue 17)"
}
{
  row decision  figure t_decision_ns  view extracted
  corners {mos_tt.cap_typ.27 mos_ss.cap_wcs.85 mos_ff.cap_bcs.-40}  runs {test}
  measured "not measured: no extracted array (the WTA alone decides in ~30 ns extracted against ~21 ns schematic)"
  limit "<= 200 ns"
  closes "searches on the extracted array2x2 and array8x4 (issue 18)"
}
{
  row nonlinearity  figure nl_pct  view extracted
  corners {mos_ss.cap_wcs.85}  runs {test}
  measured "1.08 % FS at ss-wcs-85 (absdiff_transfer, extracted slice and OTA, 5 x 5 grid + 10 mV pairs; 0.67 / 0.56 % at tt / ff-bcs--40; schematic 0.93 %)"
  limit "<= 1 % FS"
  closes "element v2 laid out compactly (issue 17): less parasitic load on the bottom plates and follower outputs"
}
{
  row range  figure range_lo  view extracted
  corners {mos_ss.cap_wcs.85}  runs {test}
  measured "0.4 V at ss-wcs-85 (absdiff_range from absdiff_transfer, extracted, 5 x 5 grid: the widest window whose points meet the NL limit; with NL at 1.08 % the 0.3 V row drops out); 0.3 V at tt and ff-bcs--40"
  limit "<= 0.3 V"
  closes "the extracted NL at ss-wcs-85 (row above)"
}
{
  row array_winner  figure wrong  view schematic
  corners {mos_tt.cap_typ.27 mos_ss.cap_wcs.85}  runs {array}
  measured "tt: 4 of 43 patterns wrong (allequal_01..03 no winner: eight identical distances; near20_07 address 7, outputs not settled at winner L1 1.03 V); ss-wcs-85: near20all_02 no winner (a 20 mV margin read as 4.6 mV near 1.5 V); search_timing, schematic, 2026-12-16 before the WTA output fix"
  limit "0 patterns wrong"
  closes "element v2's error near |dV| = 0 and the WTA's headroom (issues 15, 16); a tie-break for identical distances"
}
{
  row decision  figure t_decision_ns  view schematic
  corners {mos_tt.cap_typ.27 mos_ss.cap_wcs.85}  runs {array}
  measured "1000 ns (a wrong pattern counts 1000) at tt and ss-wcs-85; the right patterns 154.7-196.8 ns at tt (make array, before the WTA output fix)"
  limit "<= 200 ns"
  closes "the wrong patterns of array_winner"
}
{
  row write_read  figure wrong  view schematic
  corners {mos_tt.cap_typ.27}  runs {array}
  measured "1 of 2: near20_01 reads words 4 and 5 equal (24.4 / 24.5 mV), its runner-up within 9 mV of the search vector in every element (array_write, schematic, tt); near20all_03 right"
  limit "0 patterns wrong"
  closes "element v2's error near |dV| = 0 (issue 15)"
}
{
  row views_l1  figure max_dl1_mV  view schematic
  corners {mos_tt.cap_typ.27}  runs {test views}
  measured "20.6 mV in CI (views-ci, compare_views, schematic, tt: exact_01's words at L1 716 mV and 0 read 704.0 / 27.3 mV in the transistor array against 724.6 / 9.1 behavioural; near20all_03 2.4 mV); 33.5 mV on six patterns (exact_01, near25_02, near20all_05 8.2 mV, ...) where other words sit beyond the word's range: word-to-word coupling in the transistor array (compare_views, schematic, tt); near20all_03 agrees"
  limit "<= 5 mV per word"
  closes "the coupling path in the transistor array found and removed, or modelled in the behavioural word (issue 6 follow-up)"
}
{
  row views_winner  figure mismatches  view schematic
  corners {mos_tt.cap_typ.27}  runs {views}
  measured "8 of 40 patterns differed with the earlier word model (2026-12-16); with the present model 7 of 7 run agree, the other 36 not re-run"
  limit "0 patterns"
  closes "make views on every pattern with the present model, then the near ties of array_winner"
}
{
  row area  figure area_mm2  view hand
  corners {element_v2}  runs {test sizing}
  measured "element v2: 1,645 um2 per element, 0.0741 mm2 for 8 x 4 (sizing/hand.tcl section 8, floor plan: device outlines 543 um2 at the drawn cells' row packing 0.33, MiM 534 um2 at c12's 0.457 stacked over the rows; words, columns, WTA, decoder and encoder at the same packing)"
  limit "<= 1,200 um2 per element, <= 0.05 mm2 for 8 x 4 (the brief's figure; the row's limit is 0.065)"
  closes "element v2 laid out denser than the drawn cells (issue 17: routing over the devices, shared diffusion, MiM over the rows), or fewer devices per element: the eight bottom-plate switches and the comparator are ~60 % of the outline"
}
{
  row current  figure i_word_uA  view hand
  corners {element_v2}  runs {test sizing}
  measured "element v2: 44.6 uA per word back-to-back, operands at 0.3 V (sizing/hand.tcl section 8: followers 8 + lift 2.3, word amplifier 14, precharge 6.3, drivers 7.1, WTA 3.0, preamps 2.0, bias share 1.9 uA)"
  limit "<= 20 uA (the brief's figure; the row's limit is 40)"
  closes "a word amplifier that does not have to slew 255 fF capacitors in 77 ns (its 14 uA is a third of the word), the amplifier biased only while a search runs, fewer phase nets to drive"
}

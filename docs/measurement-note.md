# Measurement note (cell benches, ngspice fallback runner)

How each figure of the storage element and the differencing cell is measured today. Benches
are Tcl deck generators in `xschem/tb/`, run by `scripts/run_bench.tcl`; sizes, phase times
and bias levels come from `sizing/sizes.tcl`; limits from `spec/spec.tcl`. Every run writes a
results file (`docs/results-format.md`) that `scripts/spec_check.tcl` holds against the table.

## Common conditions
- Models: `cornerMOShv.lib mos_XX`, `cornerCAP.lib cap_YYY`, `.temp T`; Monte Carlo uses the
  `_mismatch` sections, `setseed S` (S = 11 + deck index) then `reset` per sample.
- Bench-only elements: supply 3.3 V, Vref, Vpre, cascode bias voltages, the follower and OTA
  reference currents (into the cells' own diode devices), and the phase clocks. Nothing ideal
  sits inside a cell.
- Phases (one search): precharge 1-9 ns (2 ns edges); reset switch opens 3 ns before the end of
  the sample phase (75 ns); bottom-plate switches open 1.5 ns before it; comparator pulse 3 ns
  across it with the latch strobe in its last 1.5 ns; integrate phase 90 ns from 3.5 ns after.
- Steps of 0.1 ns (at 0.25 ns the comparator's decision at 7 mV came out wrong numerically),
  reltol 2e-4 (the bias diode node stalled ngspice at 1e-3); a point that still stalls is
  rerun alone at reltol 5e-5 (Monte Carlo: the same sample is replayed) and reported; if that
  stalls too, once more with trapezoidal integration and 1 pS from each node to ground (one
  Monte Carlo sample's operating point stalled on the bias node under every gear variant).

## Figures
- **Transfer, nonlinearity** (`absdiff_transfer`): Va, Vb on an n x n grid over 0.3..1.5 V
  (n = 7 in the datasheet, 5 in CI: at tt NL 0.748 vs 0.780 % FS) plus pairs 10 mV apart at 0.3, 0.9, 1.49 V. Output = v(out) at the end of the
  integrate phase minus v(out) 0.5 ns before the reset switch opens. Least-squares line of
  output vs |Va - Vb|; NL = largest deviation / (slope x 1.2 V), in % FS.
- **Asymmetry**: largest |out(Va, Vb) - out(Vb, Va)| over the same points, divided by the slope
  (input-referred, mV). Monte Carlo: the worst over samples of the per-sample worst, on the
  pairs (0.3, 1.5), (0.3, 0.9), (0.9, 1.5), (0.9, 0.91), (0.9, 0.9), both orders.
- **Range** (`absdiff_range`, from the transfer run): the widest [lo, hi] inside the tested
  0.3..1.5 V whose points meet the NL limit; it cannot exceed the tested range.
- **Resolved difference** (`absdiff_resolution`): steps of 2, 5, 10, 20 mV widening |Va - Vb|
  from 0 at 0.3, 0.9, 1.5 V and from 0.5 V at 0.9/0.4 V. Error = offset spread + 3 x kT/C noise;
  offset spread = spread of the dV = 0 output over the levels (corner run) or 3 sigma over
  samples (Monte Carlo); kT/C of four sampling events on C1 at the bench temperature. The figure
  is the smallest step whose output step exceeds the error at every base.
- **Droop** (`store_droop`): three store cells, each loaded by a slice (its follower gate is the
  storage node, comparator preamp biased), written to 0.3, 0.9, 1.5 V for 1 us, write line
  then parked at 0.9 V; droop = |v(1 ms after the write) - v written|, pedestal included.
  gmin 1e-15 here: ngspice's default 1e-12 S across junctions is a 1 pA leak the devices do
  not have. The transient starts from zero (uic): at gmin 1e-15 the operating point does not
  converge at some corners; the 1 us write settles every node (tt: within 0.04 mV).
- **Cell current** (`i_cell_uA` in `absdiff_transfer`, informational): average of
  -i(vdd) - i(vpre) over one search cycle, worst operand pair; it includes the bench's two
  bias reference currents (8.25 uA). The per-word row is measured on the word (issue 4).

- **WTA resolution** (`wta_resolution`, xschem/tb/wta.tcl): eight `wta` cells and the tail on
  ideal word-output sources in_i = Vref + L1_i (the WTA alone); the winner at each position
  0..7, L1w 0..1.2 V, all seven losers at L1w + margin (the worst near tie). Which word wins is
  read from the DC solution (the WTA has no hysteresis; one nested DC sweep per position)
  (`wta_margin_dc_mV`). The row's figure `wta_margin_mV` is the margin resolved inside the WTA's
  decision budget t_wta (20 ns, sizing/sizes.tcl): the margin is swept DOWN from the largest;
  a level counts when its DC cases are right and its transients (winner at both ends of the row,
  L1w 0/0.6/1.2 V, inputs applied in reset, reset released at 100 ns; decision = the last VDD/2
  crossing of any win line after the release) end right within the budget; the figure is the
  last level reached before the first that misses. `t_wta_ns` is the worst decision at 20 mV,
  `t_wta_res_ns` at the resolved margin. CI short form (`-points ci`): margins 10..35 mV in 5 mV
  steps (up to 35 mV: the extracted tiles resolve 30), L1w 0/0.6/1.2 V in DC, transients winner 0
  at L1w 0 and winner 7 at 1.2 V.
  Measured (schematic, CI set, after the output-stage fix): right in DC down to 10 mV; 20 mV
  decides in 16.9 / 19.1 / 14.6 ns at tt / ss-wcs-85 / ff-bcs--40 against 20 ns, 15 mV misses
  the budget: wta_margin_mV = 20 at all three. MC40 at tt: 100 % at 20 mV. Extracted tiles:
  20 mV in ~35 ns, 25 mV in ~25 ns: 30 mV resolved (open list).
  Monte Carlo: % of samples whose every case at 20 mV is right (DC; 8 decks, seeds 11..18).
- **WTA output stage** (fixed this session): the winner's restore node wb only falls to vc plus
  the restore NMOS's Vds, and at ff/bcs/-40 that NMOS is subthreshold: wb stopped at 1.06 V and
  the output NOR drew 38 uA of crowbar in the winner (65.5 uA for the WTA, 25.4 in reset).
  With the restore PMOS at minimum W (0.3 um) and the cell's own NOR (cell
  `nor2_wta`, its wb input a 0.3/0.9 NMOS and a 0.75/0.4 PMOS, small loads on wb so that a
  near-tie loser's wb recovers as fast as before): wb 0.71 V, crowbar 0.71 / 0.32 / 0.25 uA at
  ff-40 / tt / ss85 (DC, decided minus reset; 40.1 / 2.6 / 1.2 before), 20 mV decided faster,
  a 10 mV loser's win falls 36 / 38 / 33 ns after release (38 / 39 / 35 before).
- **Search decision and patterns** (`search_timing`, `array_write`, xschem/tb/array.tcl): the
  whole `array8x4` at transistor level. Bench-only: supplies, bias references, write drivers,
  address and wen, and the search phases. `search_timing` presets the stored values as the
  storage nodes' initial condition; `array_write` writes them through the decoder and the
  switches, holds 50 ns, rewrites every word (refresh), then searches. A write slot is a
  search's sample phase (78.5 ns): precharge 1-9 ns, wen high from 0.5 ns until the instant a
  search's p1 would fall, so the written follower ends where every sample phase ends. The
  search starts at T0 (precharge); the WTA reset is released 15 ns before the integrate phase
  ends. Decision instant: the last VDD/2 crossing after T0 of any win line, y0..y2 or valid,
  provided the end state is one-hot on the expected winner (any tied word for a tie), the
  address encodes it and valid is high; otherwise the case counts 1000 ns and is listed wrong.
  The array's operating point is found first at gmin 1e-9 and used as a nodeset (from scratch
  ngspice's stepping does not converge); a case whose transient stops is rerun tighter, then
  with trap. Cost: ~1 min operating point, ~6-7 min per case per core (tt; all 43 patterns
  4140 s on 4 cores), ~23 min per written case.
- **Word current** (`word_current`, xschem/tb/word.tcl): two back-to-back search cycles of 190 ns
  (the phases of one search, 168.5 ns, plus the WTA's 20 ns budget, rounded up to 5 ns: 5.26 M
  searches/s) of the word's L1 cell, averaged over the second cycle. Counted per word: -i(vdd)
  - i(vpre) of the word (vpre stands for a regulator from VDD); the phase drivers: every phase
  net (rst, preb, p1, p1b, clk, stb, p2, p2b) driven by a two-inverter logic-size buffer from its
  own supply vddd, the ideal PWL at the buffer's input (the word's share of an array's phase
  buffers); the WTA's share: a wta8 deck (eight wta cells and the tail) over the same cycles,
  inputs Vref + L1 ramped in during integrate, winner at 0 or 1.2 V with seven losers 20 mV
  above, wrst from a buffer, its current (minus the bias references) / 8, worst of the two; the
  bench's bias references (ibp, ibn) at 1/8. Worst of four operand patterns (mid, all at 0.3 V,
  far, all at 1.5 V). Idle (`i_idle_uA`): one search, then the phases parked (rst, preb, p1, p2b
  high; the rest low), averaged over 50-100 ns after; a DC operating point would leave the SR
  latches metastable (a 777 uA crowbar, not a state the circuit reaches).
  Measured (schematic, worst pattern all operands at 0.3 V), tt / ss-wcs-85 / ff-bcs--40:
  | part | tt | ss/85 | ff/-40 |
  |---|---|---|---|
  | L1 cell from VDD (followers, OTA, preamps, logic) | 26.1 | 25.9 | 26.4 |
  | precharge supply | 31.8 | 24.1 | 43.0 |
  | phase drivers | 4.7 | 4.3 | 5.3 |
  | WTA share | 2.7 | 2.6 | 3.0 |
  | bias references / 8 | 1.0 | 1.0 | 1.0 |
  | **i_word_uA** | **66.4** | **58.0** | **78.8** |
  | idle (no search) | 21.6 | 21.8 | 21.6 |
  Against the limit of 40 uA: on the open list (element v2).
  Independent check (CI, typical): the whole array's own supply current in the search_timing
  deck (VDD + vpre over T0 .. T0 + 190 ns, plus the ideal phase sources' rising-edge charge per
  cycle, / 8) on near20all_03 against the word bench on the same eight (search, stored) pairs
  (`word_current_case`). The array bench runs one search from its operating point, so it is
  held against the word bench's first cycle: 63.8 against 59.1 uA (7.4 %; limit 15 %). The
  first cycle draws ~7 uA more than the second (52.1 uA). The two driver counts differ: 1.95 uA
  per word by the sources' charge (load only), 4.8 uA through the buffers (their own gate and
  crossover charge included). The idle current likewise: the array's operating point (phases
  parked, WTA in reset) / 8 is 21.01 / 21.08 / 20.91 uA at tt / ss-wcs-85 / ff-bcs--40 against
  the word bench's 21.64 / 21.65 / 21.59 (3 %; limit 15 %). CI's word current runs the mid-range
  and the all-at-0.3 V patterns (the worst): 66.1 / 57.8 / 78.3 uA.
- **Search decision in CI** (`search_timing`, array-test): near20all_03 and exact_01 at typical,
  near20all_03 at ss-wcs-85 and ff-bcs--40 (the two extremes run at once, each from typical's
  operating point): 176.3 and 189.2 ns at tt (exact_01: a 20 mV margin the array reads as 9.7
  mV), 183.0 at ss, 171.8 at ff (its first transient stops at 78.7 ns on node vbp and the bench's
  tighter retry finishes it); all winners, addresses and valid right.
- **Datasheet** (`scripts/datasheet.tcl`, `make datasheet-doc`): every results file in the
  named folders (planted-fault runs excluded); per spec row and figure min / typical / max over
  the corners that were run, with their count and PASS/FAIL against the limit; Monte Carlo per
  run; extracted beside schematic. A row with no file reads "not measured".

## Monte Carlo in CI
40 samples in 8 decks of 5 (seed 11 + deck index, 11..18, on any number of cores), at
mos_tt/cap_typ/27. Until this session the deck count followed the core count, so a 2-core CI
drew other samples than an 8-core machine, and a sample key built through `expr` merged deck 0's
sample 10 into sample 1 (20 samples per deck): that run reported 38 samples and an asymmetry
of 5.01 mV from rows of two different samples. Both are fixed; the 8-deck set gives 2.71 mV worst (mean 1.19, sigma 0.63 mV) on the CI pairs. CI point sets: asymmetry on the pairs
(0.3, 1.5) (C1/C2 mismatch at full scale) and (0.9, 0.91) (the comparator at the resolved step)
in both orders; resolution with the 10 mV step (the limit) at
the bases 0.9/0.9 and 0.9/0.4. `make mc` runs the full point sets. The asymmetry and
resolution rows are checked on both the corners and the Monte Carlo run.

## CACE
`make cace` runs cace/store.yaml (droop) and cace/absdiff.yaml (nonlinearity, asymmetry) over
the 45-corner grid (`CACE_CORNERS=short` for the three corners); both are generated by
scripts/gen_cace.tcl from spec/spec.tcl and sizes.tcl, with benches that reproduce the
fallback's stimulus; the fallback's figure code computes NL/asymmetry from CACE's rows.
Measured at the same three corners, CACE and the fallback agree: droop exactly, NL within
0.002 % FS, asymmetry within 0.02 mV (numerical noise).

## Planted faults (sources untouched; `bench::dut` scales instance parameters)
`c1_plus30` (C1 area +30 %) must fail asymmetry; `c3_half` (C3 area / 2) must fail NL;
`sw_x4` (storage switch W x 4) must fail droop. `make sim-test` runs them at tt, and
`c1_plus30` again as a 4-sample Monte Carlo (the MC check must catch it too), and counts a
fault as caught only when its run produced figures and its row failed.

## Post-layout (extracted netlist, issue 5)
`make pex` extracts store, ota, c12 and slice with Magic (flat, devices + parasitic C, no
threshold; fingers of one device merged as m=N); `-netlist extracted` swaps those subckts into
the schematic netlist. absdiff has no layout yet: its extracted view is the schematic absdiff
(C3, reset switch) around the extracted slice and ota. No wire R: Magic's extresist runs, but
its node C does not reconcile with the C-only extraction (OTA 288 fF against 144 fF), so it is
not used. Measured with `make pex-sim PEX_GRID=5 PEX_SCH=1` (5 x 5 grid plus the 10 mV pairs,
the sim-test grid), slice as laid out by layout/slice.tcl of the commit that wrote this table
(second floor plan, docs/design.md "Layout status"):

| bench / figure | corner | schematic | extracted | limit |
|---|---|---|---|---|
| store_droop droop_mV | mos_tt.cap_typ.27 | 2.93 | 2.44 | <= 5 |
| | mos_ss.cap_wcs.85 | 2.84 | 2.33 | |
| | mos_ff.cap_bcs.-40 | 3.04 | 2.56 | |
| absdiff_transfer nl_pct | mos_tt.cap_typ.27 | 0.78 | 0.67 | <= 1 |
| | mos_ss.cap_wcs.85 | 0.93 | **1.08** | |
| | mos_ff.cap_bcs.-40 | 0.61 | 0.56 | |
| absdiff_transfer asym_mV | mos_tt.cap_typ.27 | 0.07 | 0.71 | <= 5 |
| | mos_ss.cap_wcs.85 | 0.04 | 0.41 | |
| | mos_ff.cap_bcs.-40 | 0.31 | 1.13 | |
| absdiff_transfer gain / offset_mV | mos_tt.cap_typ.27 | 1.023 / 4.6 | 0.981 / -2.7 | |
| | mos_ss.cap_wcs.85 | 0.997 / 7.1 | 0.961 / 1.6 | |
| absdiff_transfer i_cell_uA | mos_tt.cap_typ.27 | 31.8 | 38.1 | |

The first layout (one channel, a bus per net) had NL 1.60 / 270 / 1.45 % and asymmetry 29 /
5761 / 27 mV (tt / ss / ff), and stopped computing |Va-Vb| at ss/85 C. Asymmetry and the ss
failure are fixed; ss/85 C NL is 1.08 % on this grid (0.99 % on the CI's 3 x 3 grid, a pass
without margin). What-if runs at ss/85 C, 5 x 5 grid, on hand-edited copies of the extraction
(`KENMATCH_PEXDIR`): OTA as schematic 0.98 %; b1/b2 parasitic C removed 1.00 %; fa/fb's
removed 1.01 %; t1/t2/vg/vref's removed 1.13 %; all of those removed 0.92 % (the schematic's
0.93); the top-switch gate nets' (s1g s2g s1r s2r) C x 0.3: 1.34 % with gain 0.999 (the
steering races the bottom-plate step, design.md). What mattered on the way, found the same way:
- Net-to-net C between the C1 and C2 nets (first layout: t2-b1 12.8 fF, b2-fb 16.5 fF against
  0.5-8 fF for their mirror pairs): fixed by the mirrored analog placement and shields.
- At ss/85 C the SR latch did not flip inside the strobe once q/qb carried ~50-60 fF (digital
  nets in the shared channel): scaling the caps on the latch/comparator/steering nets by 0.65
  made it work, hence the digital region with its own channel (q/qb now ~30 fF).
- 12.8 fF between p2b and s2r only (two nets in the centre of a palindrome): 5 mV asymmetry
  at tt, gain differing by 0.4 % between the two signs; 0.6 mV once p2b moved out.
- stb and p1b buses reaching further over fa's drops than fb's (0.55 against 0.09 fF): 2.7 mV
  between fa and fb during the comparison at ss, comparator offset; mirror-symmetric bus
  extents fixed it (0.7 mV).
The droop is lower after extraction (the stored node's parasitic C, ~2.4 fF, dilutes the
switch's charge injection).

CI (`pex-sim`, back in `make test` after `lvs`): layout + extraction, store_droop and
absdiff_transfer extracted at the three CI corners on a 3 x 3 grid plus the 10 mV pairs, spec
check on nonlinearity, asymmetry and droop (measured: NL 0.67 / 0.99 / 0.44 %, asymmetry 0.71 /
0.26 / 1.14 mV, droop 2.44 / 2.33 / 2.56 mV at tt / ss / ff); then a planted parasitic (2 fF
from the write enable to the stored node in a copy of the extraction) must fail droop
(measured: 18.4 mV at tt). 4 min 01 s with `taskset -c 0,1` (JOBS=2). The ss NL row passes
with no margin (0.993 against 1 % FS): a layout or model change that adds load on the bottom
plates or follower outputs will trip it.

## The open list and the coverage step
`spec/open.tcl` holds every figure not yet met (format in its header; scripts/open_list.tcl).
spec_check, the hand analysis (its requirement checks that belong to a spec row), the array's
criteria (array_winner, write_read: scripts/array_check.tcl and ci_array.tcl) and the views'
criteria (compare_views.tcl) judge through it: PASS, FAIL, OPEN (listed, not met) or FAIL "take
it off spec/open.tcl" (listed, now met). Each judged figure goes to a ledger (build/ledger.txt)
that the last CI step, `coverage`, reads: every spec row's figure must be judged in each of its
views (spec/spec.tcl `views`, default schematic and extracted) at the CI corners its scope asks
for (corner: tt, ss-wcs-85, ff-bcs--40; nominal: tt; mc: mc40 at tt) or be listed as not
measured. A check outside a run's -scopes is "not run", a FAIL unless listed.

## Cross-view check (behavioural vs transistor array, issue 6)
`scripts/compare_views.tcl` (`make views` all patterns, CI `views-ci`): the same search_timing
deck (preset form, typical) through the behavioural array (va/array_va.spice: km_store, km_word,
km_wta8, km_dec, km_enc; parameters from `make fit`, docs/fit.md) and the transistor array. The
transistor view is the SCHEMATIC netlist: no extracted array8x4 exists yet. L1 per word, both
views: (out at the end of integration - out before the reset release) / km_wd_gain (0.9555), mV.
Criteria: same winner (one-hot win, address, valid) and |L1 beh - L1 xtor| <= 5 mV for every
word inside the word's range (expected L1 <= 1.2 V, word_fit_max; beyond it the transistor word
bends over and is no distance: reported, not a criterion). Plus the WTA resolution on the
wta_resolution DC deck, both views (crossing margin within 0.125 mV). Planted faults: word gain
x 1.1 and WTA resolution x 2 must each fail.

CI (`views-ci`, in `make test` after array-test; the patterns are the Makefile's ARRAY_CI_CASES,
near20all_03; transistor rows reused from array-test's run of the same decks, verified). Since
the word model carries the compression of the word's L1 sum (km_wd_q2/q3, docs/fit.md; fit
residual 1.8 mV against 11.1 mV with per-element terms only): winner agrees; max in-range |dL1|
2.75 mV (14.75 mV with the per-element model on the same rows, 16.1 mV before the Cs change).
WTA crossing: transistor 0.323-0.440 mV, behavioural 0.408 mV (max difference 0.085 mV, limit
0.125). Planted faults caught: gain x 1.1 gives 52.2 mV; resolution x 2 moves the crossing by
0.480 mV. Wall time near20all_03: transistor 555 s (+ 48 s operating point), behavioural 0.27 s:
ratio 2056x (measured 2026-12-16, typical, schematic; g_word = km_wd_gain = 0.929).

Six more patterns, same model, transistor array simulated fresh (2026-12-16, typical, schematic,
1933 s on two cores; `compare_views.tcl -points "exact_01 near20_03 near25_02 random_01
extreme_02 near20all_05"`): winners agree 6/6; in-range |dL1| up to 33.5 mV, so the check still
FAILS off the CI pattern. Where every word sits near the same L1 the views agree (near20all_05:
8.2 mV, near20all_03: 2.75 mV); where other words are beyond the range (their outputs at the
array's ~1.5 V ceiling) the transistor words in range move: small distances read high (exact_01:
the exact match 26.5 mV against 9.1 behavioural, the 20 mV word 37.0 against 24.5), large ones
low (near25_02: the 1.095 V word 1068.8 against 1102.4). That is the word-to-word coupling the
lone-word fit cannot see (next item: find its path in the transistor array; the earlier
stiff-bias diagnostic covered the near-tie failures, not this).

Earlier figures (before the storage dummy and the L1-sum terms; kept for the record):
All patterns (`make views` form, run 2026-12-16 over 40 of the 43 cases: transistor rows from
bench search_timing runs of the same decks in this session, verified and reused; near20_07,
near25_04 (transient stopped, the bench's retries not finished) and random_08 not in yet):
winners differ in 8 of 40 patterns; in-range words 141: |dL1| max 50.3 mV (extreme_04, words at
L1 1.2 V), rms 18.4 mV, 35 % within 5 mV; beyond-range words 179: mean 190 mV, max 550 mV (the
model's ceiling is the lone word's 1.70 V, the array's is ~1.49 V). Wall time 15019 s transistor
(+ 132 s operating points) against 11.4 s behavioural: ratio 1318x. The winner mismatches are
near ties the two views resolve differently (near20_02, near20_05, near20all_02/04/05/06,
near25_05) or end without a winner in one view (near20_08, near25_06, near20_02).
The transistor array itself (schematic, tt, preset form) does not find the expected winner in 14
of these 40 patterns: no winner for the three allequal ties and near20all_01, two winners in
near20_01 and near25_06, the wrong word in near20_05, near20all_02/05/06, near25_01/03/05, and
valid low in near20all_04 (bench search_timing would count them wrong; the CI array step
checks near20all_03 and exact_01 only, which pass). The behavioural view gets 13 wrong.

Why 5 mV is not reached (measured): (1) the word model's own fit to the lone word-with-stores decks
leaves 12.2 mV worst / 3.2 mV rms (input-referred; the element polynomial misses the follower at
the bottom of the range); (2) the transistor words of the array interact: an exact match reads
36.6 mV when all eight words are at L1 0 (allequal_01) and 42-50 mV when the other words carry
large L1 (near20_01, near25_01, exact_01..06); a word at L1 1.2 V reads 1106 mV (out) in
extreme_04 against 1154 mV for the lone word; the word output's ceiling in the array is ~1.49 V
above vref against 1.70 V for a lone word. The likely path is the shared bias lines (the bench's
vbp/vbn diodes feed all 64 follower sources and 8 OTA tails). A 4-term coupling correction fitted on
six patterns reached 6 mV on them but 65 mV on a held-out pattern (near20all_03): not kept.
Example of the array-level offset eating a margin: in near20_01 the transistor array's exact
match reads 42.5 mV and the 20 mV word 42.3 mV (two winners).

## Supply 3.0 / 3.6 V (CACE, absdiff transfer, 2026-12-16)
`gen_cace.tcl -corner K -vdd "3.0 3.6"` then CACE on that datasheet (bench references vpre
2.65 V, vref 1.2 V and the bias currents fixed; the phase clocks swing to VDD). ss/wcs/85: NL
13.7 % FS at 3.0 V and 1.01 % at 3.6 V: FAIL both (asymmetry 0.19 / 0.08 mV passes);
ff/bcs/-40: 3.07 % at 3.0 V (FAIL), 0.46 % at 3.6 V; tt: one point lost its operating point in
all three tries, so CACE gave no figure. Not in the
datasheet's corner grid (the corner label has no supply); the cell is specified at 3.3 V.
The 3.0 V failure is a headroom question for the follower bias and the precharge level
against the lower VDD: open.

## Not covered yet
Resolution, MC and cell current in CACE (fallback only); the 45-corner grid in CI (`make sim`,
`make cace`); wire resistance in the extracted netlists; the resolution bench and Monte
Carlo on the extracted netlist; the WTA, search and array benches in CACE (fallback only);
the array at transistor level beyond one CI pattern (`make array`; at typical 39 of 43 right,
docs/design.md "near ties"); Monte Carlo of the whole array (only the WTA
alone, on ideal word outputs, and the element alone are MC'd); the extracted array (not laid
out); 3.0/3.6 V supplies beyond the probe above.

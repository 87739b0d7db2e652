# Element v2: candidates measured side by side, and the decision (issue 15)

The element on main (candidate A) meets the cell rows but cannot meet the table as an array:
tiled at its drawn density the 8 x 4 array is ~0.72 mm2, a word draws 66-79 uA back-to-back
(precharge 24-43 uA of it) and ~21 uA idle, and in the transistor array an exact match reads
26-50 mV when the other words carry large distances (docs/design.md, docs/measurement-note.md).
One choice drives all of it: two matched weak-inversion PMOS followers per element (14 x 10/2
um each), sized for the asymmetry row, with C1/C2 (412 fF), Cs (832 fF), the precharged node
and the settling that follow from them.

This note compares candidates measured at transistor level with the kit's models, and records
the decision. The sizes of the chosen element are written by `sizing/hand.tcl` section 8 into
`sizing/sizes.tcl` (keys `v2_*`); the prototype netlists read them, so the table below is the
sized circuit. The element on main stays until element v2 passes its own benches (issue 16).

## Candidates

All keep the brief's structure: values on cap_cmim behind an sg13_hv_nmos switch with a
refresh path, an amplifier, two sampling capacitors C1 and C2, a feedback C3, an operand swap,
output proportional to |Va - Vb|.

- **A (main).** Two matched followers per element (Fa on the search line, Fb on the stored
  value), precharged bottom plates, a comparator that decides between the phases and steers the
  capacitor whose charge is +C|Va - Vb| to the word's virtual ground; always-on biases.
- **B: one follower per element, the search operand buffered once per column.** The stored value
  is read through one small follower F; the search operand reaches the bottom plates from the
  column line, driven by a replica follower R per column (shared by the eight words). F's offset
  against R is stored with the value: the write is a closed loop through a column write
  amplifier (auto-zeroed) that compares R(target) with F(stored).
- **C: two small followers, their offset stored with the value.** Fa (search line) and Fb
  (stored value), 20/0.5 um each in weak inversion, 1 uA. The write is a closed loop: a column
  write amplifier compares Fa(target) with Fb(stored) through two sense lines and drives the
  write line until they agree, so the pair's offset, its current sources' and its body
  effect's leave the comparison. No matched area.
- **C0: C written open loop** (the write line carries the value; nothing stored): what matching
  by area would have to deliver instead.

Common to B, C and C0 (the element's new working, each point found on the prototype):
- **Decide first.** A clocked comparator on the two follower outputs decides before sampling;
  C1 serves Va > Vb and C2 the other sign. Only the selected capacitor moves: it samples the
  larger operand in p1 and the smaller in p2 (the operand swap is the decision's order). C1/C2
  mismatch is therefore the asymmetry (the brief's planted fault, C1 +30 %, breaks the row).
- **The amplifier's offset is stored.** The selected capacitor's top goes to the virtual ground
  while the amplifier is still in reset (p1's last 10 ns), so a word's output carries no
  4 g Vos and the amplifier's input pair needs no matching area.
- **The reset's release is the sample.** From then on the output follows the selected plate;
  its moves between the phases (the switches' charge as p1 opens and p2 closes) are
  intermediate, only its level at the release (the larger follower, still connected for 5 ns)
  and at the read (the smaller, before p2 opens) count.
- **No crowbar, no kicked bias line.** The plates are precharged to vpre while disconnected;
  the follower nodes are lifted by a weak pmos from VDD (a few uA). A wide precharge switch on
  a follower node drove the follower in strong inversion (80 uA per word measured); a boost
  source, or a comparator tail, gated through a shared bias line kicked that line, and every
  follower or preamp on it then depended on the previous search.
- **The comparator holds its decision through the search** (no SR latch): its latch is
  equalized at the search start and released 14 ns before the decision, with a static preamp
  (0.5 uA, L 2 loads) fast enough to build its difference on the latch in that time.
- **Biases gated** between searches (followers; the write amplifier only while writing).

Considered and not prototyped:
- *Both capacitors from the larger operand to the smaller* (feasibility study 4): C1/C2 mismatch
  becomes a gain error common to both signs, so C can be small. Rejected: the brief's planted
  fault (C1 +30 % against C2 must break the asymmetry row) would no longer be caught.
- *One follower time-shared between the operands:* its gate would share charge with Cs at every
  search, k (Va - Vb) each time, accumulating over the ~5,000 searches between refreshes. A
  buffered storage read is a second follower: candidate C.
- *The sampled write through the element's own comparator* (study 3, scheme B) stores the
  comparator's offset with the value: 2 x offset of asymmetry.
- *An NMOS follower* needs the storage node up to 2.2 V, where the NMOS switch no longer writes
  at ss/85 C.

## Prototype benches (sizing/proto, `make proto`)

Transistor level with the kit's models: every device of the element, the word amplifier
(telescopic), C3, the comparator, the column write amplifier, B's column follower. Ideal:
clocks (PWL), bias references (currents into diodes, vref, vpre, vcn, vcp, the write line's
park level), the search operands (sources). The column write amplifier (one per column) is a
folded cascode driving the write line: one stage, so the loop through the storage follower is
stable without compensation (a two-stage Miller amplifier slewed and rang). Its offset is stored
on two capacitors, one per input, released by twin switches (one-sided, 2-5 mV stayed with the
value, level-dependent); it auto-zeroes on a column replica of the search follower, with the
loop closed through a replica of the storage follower, so its output starts the write where
the value belongs (the selected element's weak sense lines, loaded by the moving capacitor,
had left 9-19 mV). Written values agree with the target within 0.4 mV at the followers.
- transfer: one element active (the word's other three at |Va - Vb| = 0), each stored value
  written through the candidate's write path, then searched: gain (line over the 5 x 5 grid),
  NL, asymmetry (the grid and pairs 10 mV apart, both orders), the 10 mV step, the reading at
  |d| = 0, the output's movement over the integrate phase's last 20 ns.
- current: stored values preset, phases through logic buffers from their own supply, three
  back-to-back searches of 200 ns (5 M searches/s), the last averaged, four operand patterns;
  idle with the biases gated. Counted per word: VDD, the precharge supply, the drivers, the
  columns' share (/8), the bias references' share (/8); plus the WTA's share measured on main
  (word_current: 2.7 / 2.6 / 3.0 uA).
- coupling: eight words on shared search, write and sense lines and bias nodes; the
  exact-match word beside seven words at L1 = 1.4 V, and beside seven exact words.
- Monte Carlo (40 samples, fixed seeds 21..28, tt): per sample the element written and searched
  at full scale and 10 mV apart in both orders, then a word vector written and searched (L1 0,
  80 mV, 0.4 V, 0.8 V): asymmetry, the smallest 10 mV step, the word L1 error (reading minus the
  exact-match reading minus the expected L1, input-referred by the typical gain).
- search time: the phase budget (precharge, lift and decision 28 ns, p1 56.5 ns to its opening,
  p2 77 ns: 162.5 ns) plus the WTA's decision on its extracted netlist (50 ns, released 15 ns
  before the integrate phase ends): 197.5 ns; the table shows the output's movement in the
  integrate phase's last 20 ns beside it.
- floor plan: device outlines (kit generator) at the row packing of the drawn cells with their
  rings (ota, slice, wta: 0.33, sizing/packing_data.tcl, `make packing`), MiM at c12's packing
  (0.457), the capacitors over the device rows (the larger of the two; no drawn cell has MiM
  over devices yet, so that part is the floor plan's assumption).

## Measured

<!-- proto-table begin: generated by sizing/proto/table.tcl (make proto) -->
| figure | limit / budget | A (main) | B | C | C0 |
|---|---|---|---|---|---|
| NL, % FS (worst of 3 corners) | <= 1 | 0.98 | 17.35 | 1.33 | 1.53 |
| asymmetry, mV (worst of 3 corners): all pairs / on the grid / 10 mV apart | <= 5 | 0.37 | 240.29 / 240.29 / 30.83 | 3.72 / 3.14 / 3.72 | 7.47 / 7.47 / 7.24 |
| asymmetry, mV (mc40.mos_tt.cap_typ.27, worst sample): both / full scale / 10 mV apart | <= 5 | 2.71 | 26.11 / 26.11 / 20.36 | 19.98 / 12.17 / 19.98 | 19.81 / 17.76 / 19.81 |
| 10 mV step, mV out (smallest, corners / MC) | >= 10 resolved | 8.32 / 7.39 | -13.77 / -10.29 | 5.26 / -10.1 | 1.86 / -10.08 |
| word reading at L1 = 0, mV (largest, corners) | - | - | 223.82 | 45.02 | 50.96 |
| word L1 error, mV (mc40.mos_tt.cap_typ.27; L1 0.08, 0.4, 1.2 V): sigma over the samples / mean / worst, the worst vector's | sigma <= 3 | - / - / 28.07 (corners, no mismatch) | 11.21 / -34.23 / 80.69 | 2.3 / -16.74 / 20.83 | 8.81 / -22.33 / 45.05 |
| current per word, back-to-back, uA (worst corner and pattern; B, C, C0 with main's measured WTA share) | <= 20 (limit 40) | 78.3 | 52.4 | 51.6 | 51.6 |
| current per word, idle, uA (worst corner; B, C, C0 without the WTA) | <= 20 | 21.7 | 21.4 | 17.7 | 17.7 |
| output still moving in the last 20 ns, mV (worst) | - | - | 43.31 | 42.11 | 42.36 |
| search: phases + the WTA's extracted 50 ns released 15 ns before the integrate phase ends, ns | <= 200 | 203.5 | 197.5 | 197.5 | 197.5 |
| exact-match word beside 7 words at L1 1.4 V: its reading, mV (largest magnitude, corners) | < 5 | - | 10.74 | 35.16 | 35.23 |
| coupling: that reading minus the same word's beside 7 exact words, mV (worst corner) | - | - | 55.92 | 0.32 | 0.32 |
| devices per element | - | 70 | 45 | 49 | 49 |
| element, floor plan (row packing 0.33, MiM 0.46), um2 | <= 1,200 | 3842 | 1451 | 1645 | 1645 |

Independent checks of candidate C (measured against the hand analysis, sizing/v2_estimates.tcl):

| figure | measured | hand | ratio bounds | verdict |
|---|---|---|---|---|
| gain at typical (transfer fit vs Af C/C3) | 0.9959 | 0.9971 | 0.9..1.1 (ratio 0.999) | PASS |
| current per word at typical, uA (supply average + WTA share vs charge count) | 50.1 | 44.62 | 0.7..1.4 (ratio 1.123) | PASS |
| word L1 error sigma, mV (mc40.mos_tt.cap_typ.27 vs mismatch budget) | 2.302 | 1.646 | 0.5..2.0 (ratio 1.398) | PASS |
<!-- proto-table end -->

## Decision

**Candidate C** is element v2: two small followers per element (20/0.5 um, 1 uA, gated
between searches) whose offset the closed-loop write stores with the value, a decision before
sampling with C1 for Va > Vb and C2 for Vb > Va, the amplifier's offset stored on the selected
capacitor, a column write amplifier with auto-zero shared by the eight words. Its sizes are
`sizing/hand.tcl` section 8 (`v2_*` in sizing/sizes.tcl); the table above is that circuit
(schematic, prototype benches, the corners named). Why, from the table:

- **Against A (main).** At the same floor-plan packing C's element is 1,645 um2 against A's
  3,842 (A: 70 devices and 1,450 um2 of MiM; C: 49 devices, 534 um2), its word current is
  51.6 uA worst against 78.3 (both with the same WTA share), 17.7 uA idle against 21.7. The
  followers' offset leaves through the write instead of through area. A's cell rows are better
  today (NL 0.98 %, asymmetry 0.37 mV at the corners, 2.71 mV in Monte Carlo) because they were
  tuned over five issues; A cannot meet the area and current rows at all.
- **Against C0 (the same circuit written open loop).** Storing the offset is what the small
  followers need: the word L1 error's spread over 40 samples is 2.3 mV with the loop and 8.8 mV
  without (per vector, the largest of L1 0.08, 0.4, 1.2 V); matching by area would have to buy
  that back with A's 276 um2 followers.
- **Against B (one follower per element, the search operand buffered per column).** B saves four
  devices per element, but its column line carries the eight words' plates: the exact-match word
  moves by 26-56 mV when the other seven words carry large distances (C: 0.3 mV), its write loop
  through the column follower missed by 16 mV at typical and 144 mV at ss/85, its NL at ss/85
  is 17 %, and its word L1 error spreads 11.2 mV over the Monte Carlo (C: 2.3).

What C does not meet yet, each measured; they go to issue 16 (element v2 drawn and
characterised) in this order:
1. **The write's range.** In Monte Carlo, writes at 0.3 V sometimes end up to 8.5 mV off (the
   write amplifier's output cannot go low enough when the follower pair's mismatch asks for a
   storage level below ~0.25 V): full-scale asymmetry 12 mV in the worst of 40 samples. A lower
   output floor (or a range offset of the storage node) is needed.
2. **The comparator.** One 10 mV decision of 80 in Monte Carlo is wrong (-10 mV read for +10);
   the preamp must build more on the latch before the decision.
3. **Settling at ss/85 C.** The word amplifier's output still moves 42 mV in the integrate
   phase's last 20 ns at full scale: NL 1.33 % there (0.72 % typical, 0.56 % ff), and the
   word's reading at L1 = 0 grows to 45 mV (the plate's p1 residual). More amplifier current
   costs current; a shorter word (smaller C3 + C load) needs smaller C1/C2, which the
   asymmetry row forbids.
4. **Current.** 51.6 uA worst per word (limit 40, the brief's 20): amplifier 14 uA, phase
   drivers ~8, followers 8, precharge ~6. Levers: the amplifier biased only in p1/p2, fewer and
   smaller switched gates, a lower precharge level.
5. **Area.** 1,645 um2 per element and 0.074 mm2 for 8 x 4 at the drawn cells' packing (0.33
   of the device rows with their rings): the layout of issue 17 has to be denser than anything
   drawn so far (routing over the devices, MiM over the rows) to reach 1,200 um2 and 0.05 mm2.

## Budget (sizing/hand.tcl section 8; misses stand on spec/open.tcl, view hand, element_v2)

`make sizing` prints each check; the floor plan, current and search time are the hand's, held
against the prototype's measurements by `sizing/proto/table.tcl` (the independent checks below
the table):

| budget | hand (sizing/hand.tcl) | limit | verdict |
|---|---|---|---|
| element area, calibrated floor plan | 1,645 um2 | <= 1,200 um2 | OPEN |
| 8 x 4 array with WTA, word amplifiers, columns, decoder, encoder | 0.0741 mm2 | <= 0.05 mm2 | OPEN |
| current per word, back-to-back, all operands at 0.3 V (WTA share included) | 44.6 uA (measured 50.1 at typical, 51.6 worst corner) | <= 20 uA (limit 40) | OPEN |
| search at ss 85 C with the WTA's extracted 50 ns | 197.5 ns | <= 200 ns | met |
| word L1 error sigma at L1 1.2 V | 1.6 mV (measured 2.3) | <= 3 mV | met |
| comparator pair offset at the followers | 1.64 mV | <= 1.67 mV (4 sigma below Af 10 mV) | met |
| devices with a 0..3.3 V gate below the rated L | 0 | 0 | met |

## Device ratings

The process specification (SG13G2_os_process_spec.pdf 2.4, 2.5) rates VGS 3.3 V for
sg13_hv_nmos at L >= 0.6 um and sg13_hv_pmos at L >= 0.5 um. Every device of element v2, its
word and its column whose gate swings 0..3.3 V (switches, logic, latch, precharge, the
comparator's clocked devices) is drawn at those lengths; sizing/hand.tcl checks it on the
prototype netlist (a device below fails `make sizing`). The followers, pairs and sources see
at most 2.6 V between gate and source. The element on main keeps L 0.45 / 0.40 in its
switches and logic until it is replaced.

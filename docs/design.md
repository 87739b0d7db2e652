# Kenmatch architecture (milestone 1)

The element described here (two matched followers, candidate A) is being replaced: element v2
(decide first, two small followers whose offset the write stores) is chosen in
docs/architecture.md from candidates measured side by side, and sized in sizing/hand.tcl
section 8. This note stays the description of the cells on main until v2 passes its benches.

What the hand analysis (sizing/hand.tcl) sizes, and why each choice. Figures are in
docs/sizing.md, generated from measured device data; none is typed here.

## Element: storage + differencing slice
- **Storage.** The value sits on the gate of the element's sampling follower Fb (a large PMOS,
  sized for matching) plus Cs on cap_cmim, behind one sg13_hv_nmos switch from the column
  write line. During hold the write line is parked at 0.9 V, so the switch sees Vgs <= -0.3 V
  and the far side never falls to 0 V (leakage ~10 fA at 85 C, ff). The droop row is then the
  charge-injection pedestal. The switch (minimum L, W chosen) keeps the uncompensated
  pedestal at ~0.5 x the limit, and a half-width dummy on the storage node (drain = source =
  vs, gate on the inverted write enable `web`, one inverter per word) takes the injected
  charge back: measured droop <= 0.15 mV at five corners (was 2.8-3.2 mV). The pedestal
  mattered beyond the droop row: it is a stored-minus-search offset of ~-2.5 mV per element
  that the preset array benches never see (write-and-read test below). A fourfold-wide switch
  beside the same dummy still leaves 3/4 of its charge: 6.6-7.5 mV (brief's fault, caught).
- **Cs against the follower's bootstrap.** Fb's gate floats during a search while Fa's is
  driven by the search line, and at the end of the sample phase both followers' sources are
  still settling (weak inversion, log tail, several mV). A share k = Cg_fb/(Cg_fb + Cs) of Fb's
  source movement rides onto its gate, so the stored operand reads shifted by an offset c that
  the search operand does not have. With the first Cs (4 um side, k = 0.91) c was ~2.4 mV per
  element at typical, ~8 mV where the write ended on a still-moving follower: a 20 mV L1 margin
  spread over four elements then read as ~0 and 14 of 40 patterns chose a wrong winner. Cs is
  now sized for k = 0.3 (23.5 um side, 0.83 pF): c measured 0.4 / 1.0 / -0.1 mV at tt / ss 85 C /
  ff -40 C (two-cycle word bench: a write cycle, then a search, all four elements at +-20 mV).
  Sampling the search operand onto an identical floating gate (a symmetric element) was also
  tried: c = 0 by construction, but the transfer NL rose to 1.09-1.24 % FS at ss/85 C (Cs 24/16 um; the top of the
  range compresses on a floating gate): rejected.
- **Refresh path.** The same switch: the word-address decoder selects the word and the column
  driver rewrites the value from the controller's digital copy every refresh period (1 ms;
  phase 2 moves the sequencer into XSPICE). Read-back for test is through Fb onto C1/C2.
- **Differencing (seed Fig. 5 structure, comparator-decided swap).** PMOS followers Fa (gate =
  search line) and Fb (gate = storage node) in weak inversion, all in one n-well at VDD. The
  body effect costs gain (Af ~ 0.75, measured) and ~0.1 % FS of nonlinearity; body = source was
  tried in the prototype and rejected: the well and gate-bulk capacitance then sit on the source
  node and the follower settles several times slower. C3 = Af x C1 restores a total gain of 1. C1's
  bottom plate goes Fa -> Fb, C2's Fb -> Fa: the operand swap. A clocked comparator on the two
  follower outputs, decided at the end of the sample phase, steers the capacitor whose charge is
  +C|Va - Vb| to the word's virtual ground and dumps the other to Vref. The transfer is then a
  linear switched-capacitor one; the seed's follower knee (feasibility study) is gone, because
  no follower has to move "the right way" by itself. Before each phase the bottom plates are
  precharged high and the followers pull down, so both phases end with the same residual.
- **Validity.** The brief's Vref - Vth > max(Va, Vb) becomes, for the PMOS follower,
  VDD - Vdsat(source) - Vov > |Vtp(Vbs)| + max(Va, Vb), with the body effect of the n-well at
  VDD: checked at every cornerMOShv corner and -40/27/85 C on the measured body-effect tables.
- **Asymmetry.** After an operand swap the follower offset d appears with the other sign (2d/Af),
  and C1 is used instead of C2 (C1/C2 mismatch x |dV|). The follower area and the C1/C2 area
  are split to minimise total area for a 3.5 sigma asymmetry below the limit. This sets the
  array area (~0.056 mm2 estimated), the one row revised at milestone 1 (spec/spec.tcl). C1 enlarged 30 %
  gives ~0.3 x 1.2 V = 360 mV of asymmetry (brief's fault).
- **Comparator offset** only matters for |dV| below it (the error is then < 2|dV|), so it is
  sized against the 10 mV resolved difference, not the asymmetry row; asymmetry is measured at
  dV = 0 and |dV| >= 10 mV (spec condition).

## Phases and the amplifier's offset
- phi1 (reset + sample): C3 shorted (OTA in unity gain), C1/C2 tops at Vref (a low-impedance
  reference, bench-supplied for now), bottoms precharged to Vpre (just above the highest
  follower output; precharging to VDD would cost twice the charge) then settled on Fa / Fb.
- Between phi1 and phi2 (3 ns): the bottom-plate switches are open, the comparator's latch
  decides on its preamp's outputs, and a NAND SR latch strobed late in that window keeps the
  decision. A StrongARM on the same nodes was tried first: its kickback on the weakly driven
  follower outputs (~0.5 V) turned 7 mV decisions around. The preamp is static (always biased,
  0.25 uA): a preamp switched on ~8 ns before the decision pulled the sampled fa/fb by tens of
  mV through its channel charge (1.7 % NL), and one switched on after phi1 lost half of the
  input difference before the latch fired.
- phi2 (integrate): bottoms swapped; the selected capacitor's top goes to the virtual ground,
  the other's to Vref.
- Auto-zeroing the tops at the virtual ground would need the OTA to settle ~3 pF in unity gain
  (tau ~ 40 ns at 7 uA): too slow for 200 ns. So the OTA offset enters each selected capacitor
  once: 4 g Vos per word, a constant of the word. The OTA input pair is sized with the WTA devices
  in one budget for >= 99 % correct winners (docs/sizing.md, "offset").

## Word: charge-summed L1, one amplifier
The four elements' C1/C2 share the word's virtual ground and one feedback C3 = C1 (gain 1):
out = Vref + sum|dVi| (charge-summed L1). The single-element cell (one slice + amplifier + C3)
has full scale 1.2 V below the amplifier's ceiling; with C3 halved it clips (brief's fault).
Word L1 is linear up to ~1.7 V; larger distances clip and lose. Incomplete settling is a
linear gain error common to all words; the settling ratio is kept >= 3 tau so that word-to-word
gm spread stays below a few mV of L1.

## WTA: one PMOS and three NMOS per word (Lazzaro, seed Fig. 7)
MP1 (gate = word output Vref + L1) has its source and n-well on a line vs shared by the eight
words and fed by one tail PMOS (8 uA, a mirror of the follower bias; cell `wta_tail`): the eight
MP1 form one N-input pair, so the tail divides by exp(-L1/(n Ut)) and the smallest L1 takes the
largest share whatever its level. MN1 (gate = shared vc) is Lazzaro's T1, MN2 (drain VDD, source
vc) the common-drain max selector, MN3 the word's 0.25 uA share of the sink. Reset ties every vk
to a node vr shared by the eight words, so all start at vc + Vgs(MN2) (balanced); the output is
restored by an NMOS whose source sits on vc (it conducts only where vk - vc reaches MN2's Vgs,
i.e. in the winner) against a small PMOS mirror, then a NOR with the reset. That NMOS pulls the
winner's wb only to vc (~0.67 V) plus its Vds, and at ff/bcs/-40 it is subthreshold (body
effect): with the PMOS at Isk x 1.25 wb stopped at 1.06 V and the logic NOR's wb input drew
38 uA of crowbar. The PMOS is now at minimum W (0.3 um, ~0.75 Isk) and the NOR is the cell's
own `nor2_wta`, whose wb input is a 0.3/0.9 NMOS and a 0.75/0.4 PMOS: wb 0.71 V, crowbar 0.71 /
0.32 / 0.25 uA at ff-40 / tt / ss85 (DC, decided state minus reset; 40.1 / 2.6 / 1.2 before).
wb is also the node the weak restore PMOS charges when a near-tie loser recovers (both win
lines rise at release, the loser's falls later): a first fix (0.6/1.35 NMOS, logic PMOS) let a
10 mV loser fall 77 ns after release instead of 38, and exact_01 (a 20 mV margin the array
reads as 9.7 mV) ended with two winners; with the small input pair it falls at 36 / 38 / 33
ns (tt / ss85 / ff-40). The PMOS W trades the winner's rise (20 mV at ss/85: 20.05 ns at 0.6
um, 19.1 at 0.75, 18.4 at 0.9) against that recovery (33 / 36 / 39 ns at tt). MP1/MN1 areas come
from the joint offset budget with the word OTA (sizing section 3, >= 99 % at 20 mV by the hand
model). The first design (MP1 from VDD) oscillated and resolved only ~40 mV in MC: its current
fell from ~2 uA at L1 = 0 to ~70 nA at 1.2 V. Measured (xschem/tb/wta.tcl, inputs from ideal
sources): resolved margin 5 mV at tt, ss/wcs/85, ff/bcs/-40, ss/wcs/-40, fs/85; decision
27-35 ns after reset release; MC 40 samples at tt: 100 % correct at 20 mV, worst resolved 15 mV.
Limit of the scheme: the tail keeps its headroom only while the winner's L1 is below ~1.2 V
(vs ~ winner input + 0.6 V); beyond, the tail runs into triode (slower, same ranking).

## Comparator offset
Static preamp (weak-inversion NMOS pair, PMOS diode loads with a cross-coupled share, gain
~11 by hand, ~17 simulated) ahead of a clocked latch that samples it through switches. The
pair's area is set by A_VT for 4 sigma of offset at fa/fb below Af x 10 mV (docs/sizing.md);
the latch and load offsets are divided by the gain. Cost: ~40 fF of gate load on fa/fb and
~150 um2 of devices per element.

## Area (at risk)
The estimate now counts every device of xschem/cells.tcl with the kit generator's outline
(measured in Magic by sizing/devchar.tcl) plus a 1 um gap, caps over devices, 20 % wiring:
~0.076 mm2 against the 0.065 limit. The earlier rule of thumb (W(L+0.9) x 1.5 over a partial
device list) gave 0.056 and missed ~60 small logic and bias devices. The row is measured on
the layout (issue 5); the sizing step reports it AT RISK rather than as a pass. Half of the
element is the two matched followers (asymmetry row). The lever that removes it: one
follower per element, time-shared between the operands so its offset cancels (needs a
buffered storage read so the shared gate does not share charge with Cs), next to a
row-merged layout of the element's logic.

## Search timing
reset + sample (75 ns, comparator decides) | integrate (swap, 90 ns) | WTA decide (20 ns budget);
phase lengths in docs/sizing.md; one search cycle 190 ns (5.26 M searches/s: the current row's
rate). The WTA alone resolves 20 mV inside its 20 ns budget in schematic (16.9 / 19.1 / 14.6 ns
at tt / ss85 / ff-40, CI set), 30 mV on its extracted tiles (20 mV in ~35 ns): the extracted row
stands on spec/open.tcl. The WTA's reset is released 15 ns before the integrate phase
ends: it tracks the settling tail of the word outputs. The WTA word current is 2 uA (tail
16 uA): at 1 uA the near-tie pattern near20all_02 decided at 200.6 ns at tt once the element
offset was fixed (smaller read margins), at 2 uA 189.9 ns. Measured on the whole array
(search_timing, schematic, stored values preset, Cs 23.5 um, WTA 2 uA): tt 181.6-190.5 ns on
the CI and near-tie patterns; ss/wcs/85: exact_01 191.2 ns, near20all_03 192.6 ns, but
near20all_02 gives no winner (word outputs 227.3 against 231.9 mV: a 20 mV L1 margin read as
4.6 mV, see "near ties" below). The WTA decides in ~60 ns on its extracted tiles (schematic
25-28 ns): post-layout the search would exceed 200 ns as phased today.

## Array at transistor level: near ties (issue 4)
The first cross-view run found 14 of 40 patterns wrong at typical (schematic). Diagnosis: not
the shared bias lines (a run with stiff vbp/vbn failed the same way) and not the element as
characterised (the absdiff bench drives both follower gates from sources and is linear
through |Va - Vb| = 0), but the stored operand: Fb's gate floats, and the follower's settling
at the end of the sample phase rode onto it (section "Cs against the follower's bootstrap":
c ~2.4 mV per element, up to ~8 mV). With Cs sized for k = 0.3 and the WTA at 2 uA per word,
every pattern of tests/cases at typical (search_timing, schematic, stored values preset):
39 of 43 right with the right address, decision 154.7-196.8 ns (4140 s on 4 cores). The four
others: the three all-equal patterns give no winner (eight identical distances in a
mismatch-free simulation leave the WTA balanced; a designer expects some valid winner), and
near20_07 (winner L1 1.03 V, runner-up 20 mV above) shows the right one-hot winner but the
address reads 7 and the outputs are not settled at the end (near the WTA's 1.2 V headroom
limit). At ss/wcs/85 near20all_02 gives no winner: its elements sit near 1.5 V, where the
follower's gain is lower (body effect, well at VDD; a static compression of ~10 mV between
1.2 and 1.5 V at ss/85 C that neither a longer sample nor a longer integrate phase removes),
so a 20 mV L1 margin reads as 4.6 mV.

## Write-and-read test (array_write): one near tie open (issue 4)
Written through the decoder and switches, held, refreshed, then searched. Each write slot is
a search's sample phase (precharge, the followers settle with the switch on, wen falls when a
search's p1 would end, 78.5 ns per word), so the written follower stands where it stands at
the end of every sample phase. (An earlier bench bug, PWL sources with r=0 repeating from
t = 0, sent word 7's vector into word 0 during the last refresh slot; fixed.)
Without compensation the values after writing sat 2.1-3.6 mV below the written ones (the
switch's pedestal), a stored-minus-search offset the preset benches never see, and
near20all_03 picked word 3 (460.5 mV against word 7's 463.6). With the storage dummy
(section "Storage") the pedestal is <= 0.15 mV and, at typical (schematic, bench
array_write, 1397 s for two cases on two cores): near20all_03 right (word 7 at 459.0 mV, next
464.0; address 7, 189.1 ns); near20_01 still reads words 4 and 5 equal (24.4 / 24.5 mV; 17.3 /
17.4 before the dummy, 34.8 / 22.7 preset). near20_01's runner-up differs from the search
vector by 8, 2, 9 and 1 mV per element: every element sits below the resolved difference, where
the comparator's decision and the element's error near |dV| = 0 set the reading (section "near
ties"), so the pedestal was not its cause. Open.

## Array at transistor level: what the simulator allows
The array's operating point does not converge from scratch in ngspice 45 (gmin and source
stepping fail after minutes; 32 bistable SR latches and 32 floating storage nodes): the bench
finds it at gmin 1e-9 first and uses it as a nodeset. Away from typical it converges only
from typical's solution (ff/bcs/-40 and ss/wcs/85 do). With the storage dummies (d = s on
the floating storage node) even gmin 1e-9 failed (stepping, then a transient op of > 14 min);
the op form, an initial guess only, holds each storage node by 1 GOhm to the park level
(op ignores .ic); it converges again in ~1.5 min. The measured decks keep their .ic values.
A search costs ~0.7 s of one core per simulated ns (~2,400 PSP devices), ~4 min per pattern:
CI runs one pattern at typical, `make array` all 43 at three corners.

## Layout status (issue 5)
store (32.75 x 27.86 um with its dummy left of the switch; the dummy's metal3 link crosses
the wl column: extracted, a wl step of 0.6 V moves the held value by ~0.36 mV, 0.25 mV
before), ota (guard ring, closed: flood-fill check), c12 (C1/C2 as two units each in an ABBA
row with a dummy ring; schematic and layout read the same unit and dummy sizes) and slice are
DRC-clean on the kit's full deck and match their xschem cells in netgen. Two comparator
devices (W 0.25 and 0.3 um) are below the generator's clean gate-contact width and are drawn
with a poly extension and own contact; sizing them at >= 0.5 um would remove that special case.

Slice floor plan (layout/slice.tcl, second version): ~297 x 66 um (19,700 um2; the first
version was 289 x 67), still ~9x the hand estimate per element (no compaction yet).
- Digital region (left): comparator, SR latch, steering logic in the cell's order (twins side
  by side), its own channel (23 um) between its NMOS and PMOS rows. At ss/85 C the SR latch
  must flip inside the strobe (76.5-77.5 ns) after the comparator resolves: with the digital
  nets in one channel with everything else (q, qb ~50-60 fF) the latch went metastable and the
  cell steered the wrong plate (gain 0.3); in their own channel q/qb are ~30 fF.
- Analog region (right): the analog devices mirror-symmetric about one axis (followers, sources,
  precharge, tgs, top switches, comparator input pair; twins drawn flipped, gate jogs mirrored);
  own channel with every analog net between vss shield tracks (1.2 um pitch), twins on adjacent
  tracks (vref vg t2 t1 b1 | b2 ... fa fb), c12 right of it centred between b1 and b2, both of
  its bottom-plate pins now on its left edge (b1 below, b2 above its centre line: equal legs).
- Tracks shared by both regions (vss, vdd, p2b and the nets that cross: s1g/s2g, s1r/s2r and
  the preamp outputs) as a palindrome round one quiet net, so each twin has the twin image of
  its partner's neighbours. Bus extents are made mirror-symmetric about the axis (a clock bus
  reaching further on one side kicked one follower output by ~3 mV: comparator offset);
  digital twin buses have equal length.
- Analog-only ports (va vs vg vref p1 p2 p1b preb vpre vbp) have their pins at the left end of
  their bus inside the cell, not on the cell edge; the others stay on the left edge.

Extraction (`make pex`: Magic, flat, devices + parasitic C; `-netlist extracted` in the benches;
`make pex-sim` in CI after lvs). Post-layout (5 x 5 grid, tt / ss 85 / ff -40): asymmetry
0.71 / 0.41 / 1.13 mV (schematic 0.07 / 0.04 / 0.31), NL 0.67 / 1.08 / 0.56 % FS (schematic
0.78 / 0.93 / 0.61); the 3 x 3 CI grid gives NL 0.99 at ss (passes, no margin). ss/85 C NL is
the open item: with the OTA as schematic it is 0.98, with the bottom-plate (b1/b2) parasitic C
removed 1.00, with fa/fb's removed 1.01 (docs/measurement-note.md, "Post-layout"). Two
findings the circuit should take up: (1) the top-plate steering (s1g/s1r, s2g/s2r) and the p2
tgs switch together, so the bottom plates start moving while the tops still hang on vref: a
delay difference between the s1 and s2 paths is a gain difference between the two signs
(12.8 fF of p2b next to s2r only gave 5 mV asymmetry at tt); a p2 for the tgs that comes
after the steering has settled would remove that sensitivity. (2) The latch's strobe window
at ss/85 C has little margin for wiring load. absdiff (slice, ota, C3, reset switch) is not
laid out yet; its extracted view is the schematic around the extracted slice and ota. Wire R
is not in the extraction (extresist's node C does not reconcile).

WTA (layout/wta.tcl, wta_tail.tcl, wta8.tcl; devices, sizes and connections read from
xschem/cells.tcl through scripts/cells_db.tcl, the NOR drawn flat). One word's tile `wta` is
34.0 x 41.0 um (1,396 um2; tile pitch 32.5 um, rings shared with the neighbours): NMOS row in a
p+ ring (MN1 between the reset switch and MN2, so its neighbours are its own word's devices in every
tile), a 14-track metal3 channel, the restore PMOS and NOR PMOS in a VDD n-well, and on top
MP1 in an n-well on vs whose n+ ring sides lie on the tile edges: the eight tiles' MP1 wells
merge into one n-well on vs, 2 um (NW.b1 1.8) from the VDD wells. MP1 and MN1 (W 9.8, one
finger in the schematic) are drawn as two fingers of W/2 (netgen sums the parallel fingers;
one finger gave a 31.2 x 50.8 um tile, 1,583 um2). `wta_tail` (the 12.8/8
PMOS) is 17.2 x 21.0 um. `wta8` (tail + eight tiles, all translated, same orientation) is
278.7 x 41.0 um = 11,430 um2; vs, vc, vr are drawn across the row over the tiles' own bus
pieces; pins vdd vss vbn vbp wrst (metal3, left edge), d0..d7 and win0..win7 (metal5 pads over
each tile). No dummy MP1/MN1 at the row ends (MP1s are one tile pitch apart; their near
surroundings are identical in every tile). Magic drc(full) 0 and KLayout full deck 0 (no
density) on wta, wta_tail, wta8; netgen "Circuits match uniquely", no property errors, for all
three (wta8 hierarchical: wta and wta_tail matched as subcells, nor2 flattened on the schematic
side). Planted fault (`make layout-faults`): wta8 -fault vc_open draws the row's vc bus with a
gap between words 3 and 4: netgen splits vc into 4 + 4 word connections, LVS fails, while the
clean wta8 matches in the same step. `make pex` extracts wta8 (98 devices after merging
fingers and the eight identical MN3 into m=, 695 fF parasitic C in total; the WTA bench still
instantiates wta, not re-simulated on the extraction yet). CI cost of these additions (taskset
2 cores): DRC 74 s, LVS 3 s, faults ~5 s, generation ~4 s.
The WTA is not compact: eight words take ~0.011 mm2, a fifth of the array's 0.05 mm2 limit;
the 2 um well gap between the VDD row and the MP1 well and a 14-track channel for 11
devices are the next things to squeeze.

Layout gates at their edge: each gate has a case one 5 nm grid step past its limit (must fail)
beside one inside it (must pass), in the same step as the far-off faults. `make layout-faults`:
store_f_mim_059 (a second cap_cmim whose MiM is 0.59 um from Cs; MIM.b is 0.60 um in the kit's
deck) must fail with MIM.b as the only rule in KLayout and in Magic (`drc/run.tcl -expect
only:MIM.b`), store_f_mim_060 (0.60 um) must be clean in both; in both twins the second cap's
Vmim/TopMetal1 is pulled back 1 um from the gap, else TopMetal1 spacing (TM1.b 1.64 um) fails
first. store_f_sw_w (switch W 1.15 -> 1.155 um, a painted 5 nm strip: the generator rounds W
to 0.01 um) must give a netgen property error on w, not a topology mismatch (`-expect prop`),
while store matches. The kit's netgen setup allows 1 % on MOS W/L, which let 0.43 % through;
lvs/setup.tcl takes 0.1 % (one grid step on any device up to W = 5 um). Not tighter: the
OTA's input pair is drawn 7 x 9.15 = 64.05 um against 64 um in the schematic (0.078 %).
ota_f_ringgap1 (the guard ring cut by 0.005 um, one Magic internal unit) must be found open;
the intact ota is closed (`make guardring`). `make lef`: store_f_move.lef (pin vs moved 5 nm)
must fail, which needs the check that each LEF rectangle is a labelled GDS pin shape (the label
stays inside the moved rectangle); the unmoved LEF passes.

## Word (issue 4): first measurements, schematic (xschem/tb/word.tcl)
`word_l1` (four slices on one virtual ground, one OTA, C3) over the CI pattern subset, and the
supply current over back-to-back 190 ns searches (bias references counted 1/8 per word):
| corner | L1 gain | L1 error (L1 <= 1.2 V) | current per word, worst pattern |
|---|---|---|---|
| tt 27 | 0.935 | 12.2 mV | 55.1 uA (all operands 0.3 V) - FAIL vs 50 |
| ss wcs 85 | 0.852 | 28.1 mV | 47.8 uA |
| ff bcs -40 | 1.003 | 10.9 mV | 65.7 uA - FAIL |
Three findings against the hand analysis: (1) precharge is the largest current (28 uA at tt,
38 at ff, all-0.3 V operands): vpre is fixed at 2.65 V, set for ss -40, so at tt/ff the
followers' outputs sit far below it; a vpre that tracks a replica follower would cut it.
(2) The word OTA slews through the integrate phase (feedback factor ~1/3 of the single
cell's): out - Vref at L1 = 1.2 V is 1.08 V at 160 ns; gain and compression move with the
corner, so "settling >= 3 tau" in sizing does not hold for the word. (3) The per-element errors
do not cancel: a 20 mV margin arrives at the WTA as ~12 mV (tt) and ~7 mV (ss). Each of these
must be fixed before the WTA can meet its row; the WTA redesign should take the word's real
output (gain, error) as its input.

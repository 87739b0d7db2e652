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
  rerun alone at reltol 5e-5 (Monte Carlo: the same sample is replayed) and reported.

## Figures
- **Transfer, nonlinearity** (`absdiff_transfer`): Va, Vb on an n x n grid over 0.3..1.5 V
  (n = 7 in CI) plus pairs 10 mV apart at 0.3, 0.9, 1.49 V. Output = v(out) at the end of the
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
  storage node), written to 0.3, 0.9, 1.5 V for 1 us, write line then parked at 0.9 V; droop =
  |v(1 ms after the write) - v written|, pedestal included. gmin 1e-15 here: ngspice's default
  1e-12 S across junctions is a 1 pA leak the devices do not have.

## Planted faults (sources untouched; `bench::dut` scales instance parameters)
`c1_plus30` (C1 area +30 %) must fail asymmetry; `c3_half` (C3 area / 2) must fail NL;
`sw_x4` (storage switch W x 4) must fail droop. `make sim-test` runs them at tt and counts a
fault as caught only when its run produced figures and its row failed.

## Not covered yet
CACE datasheets; the 45-corner grid in CI (only `make sim`); Monte Carlo in CI (the
comparator's offset fails it today); supply current of the cell and word; extracted netlists.

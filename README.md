# magvoc

magvoc is a fractional open-circuit-voltage maximum-power-point controller for an indoor
photovoltaic harvesting chip in IHP SG13G2. It runs from the cell node alone, on at most 200 nA,
and holds the cell at 0.7 V_OC. Every period it opens the load path for a few clocks, samples
the settled open-circuit voltage on a capacitor divider to make V_M,ref = 0.6895 V_OC, and then
keeps the cell between 0.69 and 0.71 V_OC with two comparators, a latch and a current-limited
switch into the storage capacitor.

The held reference is what sets this design apart. The kit has no high-threshold thin-oxide
device, so every switch on the held node is a T-switch of thick-oxide sg13_hv devices whose
middle node is driven from the string tap T985 while the switch is off. During tracking
T985 = 0.985 VDD sits within about 1% of V_OC of the held value, so the device next to the
held node sees almost no voltage and the 40 pF hold loses femtoamperes.

```
 PV cell (10 uA) --+-- VCELL --[SW1]--[SW2, 50..200 uA]-- VSTO -- storage, 0.3 to 0.6 V
 1 uF -------------+     |            ^ MC     ^ ON = Q and RUN, only while VCELL > VSTO
                   VDD --+-- wstring: T985 = 0.985 VDD, T970 = 0.970 VDD
                         +-- bias (self-biased, nA) -> comparators, detector, SW2 limit
                         +-- detector: VDD/6 vs VREF (100 mV), hysteresis in the divider -> VD
                         +-- sampler: T985 -> 7 units, 3 units -> VSS, shared -> VH (40 pF)
                         +-- window: CMP_L (VDD vs VH), CMP_H (T970 vs VH) -> SR latch -> Q
                         +-- sequencer (CLK, DIV8, VD, Q) -> MC, P1, P2, RUN, ON
```

## Results

Every figure below comes from the clean-clone CI run of commit 4c3d5f3 (`bash .ci/run` with an
empty HOME; reports in build/signoff/magvoc/report.json and build/signoff/sampler/report.json).
In that run two of the eight whole-circuit runs (fast_hot at V_OC 0.9 V, slow_cold at 1.3 V)
stopped on a restart that the logic watch kept rejecting, so magvoc ended SIGNOFF FAIL on seven
whole-circuit rows at those two points (doc/notes/system-latch-restart.md). Commit 4334e4a mends
the watch, and the two points come from `signoff sim signoff/magvoc.toml system` runs of that
commit, as marked. The V_M,ref rows come from the sampler bench on the real controller
(benches/sampler_load.py, doc/notes/sampler-real-load.md).
The sampler is simulated from its drawn and extracted layout in every bench, the whole circuit
included; every other block is simulated from its schematic with estimated wire loads. There is
no model yet. Rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Mean cell voltage, typical (function_tt) | within 3% of 0.7 V_OC | +0.442 % | tt, V_OC 1.1 V | met |
| Mean cell voltage (mean_cell_voltage) | within 3% | +0.752 % (six points, -0.552 to +0.752 %; fast_hot 0.9 V -0.186 % and slow_cold 1.3 V +0.727 % from commit 4334e4a) | slow_cold, V_OC 0.9 V | met |
| Mean cell voltage, slow (function_slow_0v9) | within 3% | +0.752 % | slow_cold, V_OC 0.9 V | met |
| Mean cell voltage, fast (function_fast_1v3) | within 3% | -0.552 % | fast_hot, V_OC 1.3 V | met |
| Controller current (controller_current) | 200 nA or less | 81.2 nA | tt, V_OC 1.3 V | met |
| Start-up from a dark cell (startup) | 2 periods or less | 0.809 | slow_cold, V_OC 0.9 V | met |
| V_M,ref accuracy (vmref_accuracy) | within 1% of 0.6895 V_OC | -0.497 % | fast_hot, V_OC 1.3 V | met, extracted, real load |
| V_M,ref with mismatch (vmref_mismatch) | within 1% | -0.380 %, 60 of 60 runs | tt, V_OC 1.3 V | met, extracted, real load |
| Hold-node leakage (hold_leakage) | 150 fA or less | 68.2 fA | fast_hot, V_OC 1.3 V | met, extracted |
| Detector trips (detector_rise, detector_fall) | 0.60 V +/- 40 mV, 0.575 V or less | 0.584 to 0.614 V, 0.529 V, 90 of 90 runs | all corners | met |
| Detector hysteresis, glitches | 40 mV or more, none | 80.0 mV, none | all corners, 30 samples | met |
| Bias start-up (bias_startup) | 0.50 V or less | 0.470 V | slow_cold | met |
| Fall after MC (fall_after_mc, ours) | 10 ms or less | 6.24 ms | slow_cold, V_OC 1.3 V (commit 4334e4a) | met |
| First held value (first_sample, ours) | within 1% | -0.588 % | fast_hot, V_OC 1.3 V | met |
| Tracking floor (tracking_floor, ours) | 0.58 V or more | 0.616 V | fast_hot, V_OC 0.9 V (commit 4334e4a) | met |
| Sample period, gap, detector drops (ours) | 320 ms, 10 us, none | 320 ms, under 1 ns, none | all corners | met |
| Run cost (run_cost, ours) | 20 CPU-min or less | 36.2 to 48.3 CPU-min | all corners | missed |
| Share settling (share_settle, ours) | 1000 us or less | 492 us | slow_cold, V_OC 0.9 V | met, extracted, real load |
| SW2 limit at 0.3 V (sw2_sat, ours) | 50 to 200 uA | 57.0 to 179.6 uA | all corners, ISW from the bias | met |
| SW2 at 20 mV (sw2_low, ours) | 25 uA or more | 35.0 uA | slow_cold | met |
| Storage into a dark cell (sw2_reverse, ours) | 1 nA or less | 8.48 nA | fast_hot | missed after three attempts |
| Storage into the controller, light off as MC starts (lights_off, ours) | 1 nA or less | 6.91 nA (0.666 at tt) | fast_hot, V_OC 1.3 V, VSTO 0.6 V | missed, same cause as sw2_reverse |
| CMP_L tail and boosted delay (wcmp_tail, wcmp_delay, ours) | 100 mV or more, -25 to 50 us | 128.6 mV, 1.7 to 17.5 us | all corners | met |
| Block currents at tt (ours) | 10, 25, 30 nA | bias 5.5, detector 22.8, comparators 12.8 nA | tt | met |
| Sequencer on transistors (sequencer_*, ours) | 10 and 5 MC clocks, RUN never before P2 | 10, 5 and 0 | all corners | met |

In the whole circuit the two comparators draw 9.0 to 14.7 nA over a period at tt and slow_cold
(37.4 nA at fast_hot, V_OC 1.3 V), and the controller 42.6 to 81.2 nA at tt and slow_cold
(421 nA at fast_hot, V_OC 1.3 V, where the limit does not apply). VH follows the cell by 0.4 to
0.65% through the comparator inputs, so its drift over a hold is read at the releases of CMP_H,
where the cell is at the same point of the window each time. It is -9.1 to -16.0 fA at tt and
slow_cold (about 0.05 to 0.08 mV a hold) and -4.3 to -3.9 fA at fast_hot, V_OC 1.3 V. The
fast_hot figure lies inside sampler_leak's range over the window, but at tt and slow_cold
sampler_leak finds under 1.1 fA, and the cause of the difference is still open
(review_d5_droop in signoff/pending, doc/notes/system-vh-drift.md).
The stretch row of 98% tracking efficiency cannot be met with the bench's cell (its maximum
power point is at 0.756 V_OC) and waits for the model.

## Whole-circuit runs

The system and startup benches (benches/system.py) run the whole controller from a dark cell,
every block on the kit's transistors and the sequencer as its synthesised kit cells. ngspice
cannot carry such a run through a fold by itself: the kit's PSP 103 under OSDI has no voltage
limiting, and a failed Newton solve is retried from its own diverged iterate. The runner
(benches/restart.py) therefore streams each segment's raw file and stops ngspice at the first
NaN, then starts a fresh segment from the last accepted row with `.ic` on every node and every
source shifted by the start time. The segment after a NaN takes steps of 1 us for its first
20 us, which carries it through the event that failed.

A retry can also converge into the wrong state, so a watch on the logic stops a segment at the
first row that its inputs cannot explain: a flip-flop that changes away from a rising CLK edge
or out of reset, a counter that does not move on by one across an edge, a window latch that
changes without SETQ or CLRQ, or one that sits between the rails. The run restarts before that
row, and after a wrong flip-flop or counter the next millisecond runs with gear and reltol 1e-4
(doc/notes/system-count-skip-1v3.md). The clock phase is a PWL with explicit corners after every
edge, because ngspice drops the end-of-edge breakpoint of a periodic pulse at some periods.

Each segment starts from a flat netlist that the runner writes once per run, with every set of
identical kit model cards shared, which makes a restart about three times cheaper
(doc/notes/system-run-cost.md). Each run prints its CPU time, restarts and accepted points
(cpu_min, restarts, points), the comparators' mean current and VH's droop over each hold.

## Ports

| Port | Direction | Function |
|---|---|---|
| VCELL | power in | cell node, the power path's input (1 uF outside) |
| VDD | supply | controller supply, tied to VCELL outside the IP |
| VSTO | power out | storage capacitor, 0.3 to 0.6 V |
| VSS | ground | |
| CLK | input | 50 Hz clock, 0 to VDD, edges near 1 ns |
| VREF | input | 100 mV reference, high impedance |
| DIV8 | input | test mode: a period of 16 clocks in place of 128 |

## Files

| Path | Contents |
|---|---|
| spice/ | one block a file, and the top level magvoc.spice |
| rtl/sequencer.sv | the sequencer, synthesised by `make rtl` into kit standard cells |
| layout/sampler.py | the sampler's layout, drawn by `make layout` from the kit's PCells (doc/sampler_layout.md) |
| benches/ | ngspice testbenches, one per row group, the bench's PV cell, and the whole-circuit runner with its figures (system.py, restart.py, figures.py, rawfile.py) |
| scripts/ | the synthesis script and the netlist writer |
| signoff/ | the locked limits, our configurations (magvoc.toml, and sampler.toml for the drawn sampler) and the list of open items |
| doc/design_review.rst | the review findings and what covers each |
| doc/crossings.md | block benches at the corner crossings, written by `make crossings` |
| crossings/crossings.toml | the crossing corners, kept out of signoff/ so that CI does not sign them off |
| doc/notes/ | one note for each design failure met on the way |
| tests/ | tests of our own scripts, with their inputs in tests/cases/ |

## Running it

The machine needs the IHP SG13G2 kit under $PDK_ROOT, ngspice, Yosys with read_slang, Icarus
Verilog, KLayout and Python 3 with pytest. It also needs `signoff`, the sign-off command installed on
this machine, which is the project's sign-off: its last line is the verdict, and only SIGNOFF
PASS is signed off.

```
bash .ci/run      # set up a fresh machine, build, test and sign off (CI runs exactly this)
make test         # the project's own tests
make layout       # the sampler's GDS in build/layout/; make layout-png redraws doc/sampler_layout.png
make              # the whole circuit at tt, printing its figures
make crossings    # block benches at the corner crossings, outside CI (doc/crossings.md)
```

A clean clone of commit 4c3d5f3 with an empty HOME (`bash .ci/run` with CI=true) took 72
minutes of wall time on 8 cores. It ended with SIGNOFF PASS for the drawn sampler and SIGNOFF
FAIL for magvoc, because two whole-circuit runs stopped on a restart that the logic watch kept
rejecting (doc/notes/system-latch-restart.md); every other failure was on the pending list.
Commit 4334e4a mends the watch, and a clean-clone run of it has not been made yet. Most of the
time is the whole-circuit runs, 36 to 48 CPU-min each on one thread, and the 66 runs of the
real-load sampler bench, 1.5 to 2.4 CPU-min each (101 CPU-min in all). `make crossings` runs the block
benches at the crossings of the operating ranges outside CI (doc/crossings.md).

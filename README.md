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

Every figure below comes from the sign-off run that `.ci/run` makes on this commit
(`signoff run signoff/magvoc.toml`, report in build/signoff/magvoc/), on the schematic with
estimated wire loads. Nothing is extracted yet and there is no model yet. Rows that are not met
or not measured stand in signoff/pending with their reasons.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| V_M,ref accuracy (vmref_accuracy) | within 1% of 0.6895 V_OC | -0.640 % | fast_hot, V_OC 1.3 V | met, schematic |
| V_M,ref with mismatch (vmref_mismatch) | within 1% | -0.638 % in 59 of 60 runs | tt, V_OC 1.3 V | open: one run stops (timestep too small) |
| Hold-node leakage (hold_leakage) | 150 fA or less | 68.2 fA | fast_hot, V_OC 1.3 V | met, schematic |
| Detector rising trip (detector_rise) | 0.60 V +/- 40 mV | 0.584 to 0.614 V in 89 of 90 runs | all corners, 30 samples | open: one run stops |
| Detector hysteresis (detector_hysteresis) | 40 mV or more | 79.9 mV in 89 of 90 runs | all corners, 30 samples | open: one run stops |
| Detector falling trip (detector_fall, ours) | 0.575 V or less | 0.529 V in 89 of 90 runs | all corners, 30 samples | open: one run stops |
| Bias start-up (bias_startup) | 0.50 V or less | 0.487 V | slow_cold, fast ramp | met, schematic |
| Mean cell voltage (function_tt, mean_cell_voltage, function_*) | within 3% of 0.7 V_OC | not measured | | open: the whole-circuit transient stops before the first sample |
| Start-up from a dark cell (startup) | 2 periods or less | not measured | | open: the transient stops at 23 ms |
| Controller current (controller_current) | 200 nA or less | not measured | | open: the transient stops at 150 ms |
| Share settling (share_settle, ours) | 1 ms or less | 0.593 ms | slow_cold, V_OC 0.9 V | met, schematic |
| SW2 limit at 0.3 V (sw2_sat, ours) | 50 to 200 uA | 128 to 147 uA | all corners | met, schematic |
| SW2 at 20 mV (sw2_low, ours) | 25 uA or more | 29.4 uA | slow_cold | met, schematic |
| Storage into a dark cell (sw2_reverse, ours) | 1 nA or less | 10.2 nA | fast_hot | missed, schematic |
| CMP_L tail (wcmp_tail, ours) | 100 mV or more | 108 mV | slow_cold, VDD 0.60 V | met, schematic |
| CMP_L boosted delay (wcmp_delay, ours) | -25 to 50 us | -0.23 to 7.7 us | all corners | met, schematic |
| Block currents at tt, V_OC 1.3 V (ours) | 10, 25, 30 nA | bias 5.5, detector 22.8, comparators 14.9 nA | tt | met, schematic |
| Sequencer on transistors (sequencer_*, ours) | 10 and 5 MC clocks, RUN never before P2 | 10, 5 and 0 at the corner's supply and at 0.6 V | all corners | met, schematic |

The sequencer's bench needs first-order integration and extra time points after every input
edge to sequence correctly on the kit's flip-flops (doc/notes/sequencer-transient-stall.md), and the
whole-circuit transient stops at the first fast regenerative event (doc/notes/
sequencer-flipflop-low-supply.md and system-abort-nan.md), so the binding whole-circuit rows
have no figure yet. The stretch row of 98% tracking efficiency cannot be met with the bench's
cell (its maximum power point is at 0.756 V_OC) and waits for the model.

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
| benches/ | ngspice testbenches, one per row group, and the bench's PV cell |
| scripts/ | the synthesis script and the netlist writer |
| signoff/ | the locked limits, our configuration and the list of open items |
| doc/design_review.rst | the review findings and what covers each |
| doc/notes/ | one note for each design failure met on the way |
| tests/ | tests of our own scripts, with their inputs in tests/cases/ |

## Running it

The machine needs the IHP SG13G2 kit under $PDK_ROOT, ngspice, Yosys with read_slang, Icarus
Verilog and Python 3 with pytest. It also needs `signoff`, the sign-off command installed on
this machine, which is the project's sign-off: its last line is the verdict, and only SIGNOFF
PASS is signed off.

```
bash .ci/run      # set up a fresh machine, build, test and sign off (CI runs exactly this)
make test         # the project's own tests
make              # the whole circuit at tt, printing its figures
```

In the CI run of this commit `.ci/run` took 16 minutes on 8 cores (79 minutes of CPU), and the
longest single run was the sequencer bench, about 12 minutes a corner on one thread. The
whole-circuit transient (benches/system.spice) stops within about a minute at every corner, so
its full length is not known yet; the budget is 10 minutes on one thread for 1 s of divide-by-8
operation.

# magvoc datasheet

magvoc is a maximum-power-point controller for an indoor photovoltaic cell in IHP SG13G2. It
holds the cell at 0.7 of its open-circuit voltage (fractional V_OC) and passes the cell's power
into a storage capacitor. It runs from the cell node alone and needs a 50 Hz clock and a
100 mV reference from the rest of the chip.

Once a period the controller opens the load path for five clocks, so the cell settles to its
open-circuit voltage. In the last of those clocks seven 4 pF MIM units follow the string tap
T985 = 0.985 V_OC, and at the end of the clock they share their charge with three discharged
units. The 40 pF hold then carries V_M,ref = 0.6895 V_OC. For the rest of the period two
comparators keep the cell between V_M,ref and V_M,ref / 0.97 = 0.7108 V_OC: CMP_H sets the
latch when the cell rises past the top of the window, SW2 then dumps charge into the storage,
and CMP_L clears the latch when the cell reaches V_M,ref. The cell's mean sits at 0.70 V_OC.

## Block diagram

```
 PV cell --+-- VCELL --[SW1]--[SW2, 50..200 uA]-- VSTO -- storage, 0.3 to 0.6 V
 1 uF -----+     |            ^ MC     ^ ON = Q and RUN, only while VCELL > VSTO
                 VDD --+-- wstring: T985 = 0.985 VDD, T970 = 0.970 VDD
                       +-- bias (self-biased, nA) -> comparators, detector, SW2 limit
                       +-- detector: VDD/6 vs VREF (100 mV), hysteresis in the divider -> VD
                       +-- sampler: T985 -> 7 units, 3 units -> VSS, shared -> VH (40 pF)
                       +-- window: CMP_L (VDD vs VH), CMP_H (T970 vs VH) -> SR latch -> Q
                       +-- sequencer (CLK, DIV8, VD, Q) -> MC, P1, P2, RUN, ON
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VCELL | power in | cell node, the input of the power path; 1 uF to VSS outside the IP |
| VDD | supply | controller supply; tie to VCELL at the top level |
| VSTO | power out | storage capacitor, 0.3 to 0.6 V |
| VSS | ground | |
| CLK | input | 50 Hz clock, 0 to VDD, edges near 1 ns |
| VREF | input | 100 mV reference, high impedance (a 100 kohm source is fine) |
| DIV8 | input | test mode, high for a period of 16 clocks instead of 128 |

## Operating conditions

| Parameter | Range |
|---|---|
| Cell open-circuit voltage V_OC | 0.9 to 1.3 V |
| Supply (cell node) | 0.6 to 1.3 V; 0.62 to 0.92 V while tracking |
| Storage VSTO | 0.3 to 0.6 V, below the cell |
| Temperature | 0 to 70 C |
| Cell | diode cell with 10 uA short-circuit current, V_OC / (n V_T) = 8 |
| Cell-node capacitance | 1 uF |
| Clock | 50 Hz |
| Trim | none; every figure is untrimmed |

## Timing

A period is 128 clocks (2.56 s), or 16 clocks (320 ms) with DIV8 high. VD and DIV8 each pass
two flip-flops on CLK, and a new DIV8 value takes effect at count 0.

| Signal | High during | Purpose |
|---|---|---|
| MC | clocks 0 to 4, clocks 0 to 9 in the first period after a reset | SW1 open, the cell settles to V_OC |
| P1 | the last clock of MC | seven units follow T985, three are discharged |
| P2 | every other time, a few gate delays apart from P1 | share, then hold on 40 pF |
| RUN | from the end of each MC, with P2 high | SW2 may conduct only with a shared VH |
| ON | Q and RUN | SW2 conducts, CMP_L boosted |

Each sample ends in this order within a few microseconds: P1 falls, P2 rises, MC falls, RUN
rises. The detector holds the sequencer in reset (VD low) until the cell passes 0.60 V and
releases it again below about 0.53 V. From a dark cell the first sample comes about 0.26 to
0.31 s after the light, after ten open-load clocks, because the cell then starts from the
detector's trip rather than from 0.7 V_OC.

## Why the held node uses thick-oxide T-switches

The hold must lose less than 10 mV over a 2.56 s period at 70 C, 150 fA on 36 to 40 pF. The kit
has no high-threshold thin-oxide device, and a thin-oxide switch at 70 C on the fast models
leaks picoamperes through its channel and its gate. Every switch on VH is therefore a T of
thick-oxide sg13_hv devices, whose thresholds are near 0.7 V and whose gates do not tunnel. While
a T-switch is off its middle node is tied to T985 by a third device. During tracking T985 sits
within about 1% of V_OC of VH, so the device next to the hold sees only that small voltage across
its channel and the hold loses femtoamperes. The inner devices are long and narrow because only
their off current matters. S2, the share switch, is the exception: it conducts with a V_SG of
only VH, so it is 10 um wide for the share to settle in time at slow_cold. VH drives only the
thick-oxide gates of the two comparators' input pairs.

## Results

Every figure below is untrimmed. "Schematic" means the blocks' SPICE netlists with the kit's
wire-load estimates, "extracted" means the drawn sampler's capacitance-only extraction, and
"model" means model/magvoc_model.py on parameters that the model bench takes from block
simulations at the same corner. In every transistor run the sampler is the extracted layout
and the other blocks are schematics. The CI run is the clean-clone `bash .ci/run` of commit
0a99215; where a row's figure comes from another run, the row says so.

| Row | Limit | Figure | Where | From | Run |
|---|---|---|---|---|---|
| Mean cell voltage, typical (function_tt) | within 3% of 0.7 V_OC | +0.447 % | tt, V_OC 1.1 V | schematic, extracted sampler | CI |
| Mean cell voltage (mean_cell_voltage) | within 3% | -0.430 to +0.750 % | six points | schematic, extracted sampler | CI |
| Controller current (controller_current) | 200 nA or less | 81.3 nA | tt, V_OC 1.3 V | schematic, extracted sampler | CI |
| Start-up from a dark cell (startup) | 2 periods or less | 0.934 | slow_cold, V_OC 0.9 V | schematic, extracted sampler | CI |
| V_M,ref accuracy (vmref_accuracy) | within 1% of 0.6895 V_OC | -0.816 % | fast_hot, V_OC 1.3 V | extracted, real load | CI |
| V_M,ref with mismatch (vmref_mismatch) | within 1% | -0.392 % | tt, V_OC 1.3 V, 30 samples | extracted, real load | CI (57 of 60 samples read when this was written) |
| Held value in the whole circuit (vh_err_pct) | within 1% | -0.850 % | fast_hot, V_OC 1.3 V | schematic, extracted sampler | CI |
| Hold-node leakage (hold_leakage) | 150 fA or less | 68.2 fA | fast_hot, V_OC 1.3 V | extracted | CI of commit 4c3d5f3 |
| Detector rising trip (detector_rise) | 0.60 V +/- 40 mV | 0.584 to 0.614 V | all corners, 30 samples | schematic | CI of commit 4c3d5f3 |
| Detector hysteresis | 40 mV or more | 80.0 mV | all corners, 30 samples | schematic | CI of commit 4c3d5f3 |
| Model against transistors | within 1% of V_OC | 0.076 (tt), 0.069 (slow_cold, 0.9 V), 0.063 points (fast_hot, 1.3 V) | three points | model | CI |
| Tracking efficiency (stretch) | 98% or more | 95.6 to 96.1 % | all corners, V_OC 0.9 to 1.3 V | model | CI |

The V_M,ref rows come from the sampler bench, which runs the whole controller on the bench cell
with the synthesised sequencer's cells on the cell as the load. It gives -0.816 % at fast_hot,
V_OC 1.3 V (-0.932 % with the earlier 58-cell sequencer), and the whole circuit holds -0.850 %
there after its five-clock samples, and -0.49 % after the ten-clock first
sample. At tt and slow_cold the error is under 0.38 % at every point. The margin at fast_hot is
small because the logic's leakage (266 nA there) loads the open cell. The rest of the datasheet's
open items are listed at the end.

## Supply current

The controller takes its current from the cell node. The binding figure is at tt and 27 C.

| Corner | V_OC | Controller | Comparators | Run |
|---|---|---|---|---|
| tt | 0.9 V | 64.2 nA | | CI |
| tt | 1.1 V | 72.3 nA | | CI |
| tt | 1.3 V | 81.3 nA | 14.6 nA | CI |
| slow_cold | 0.9 V | 45.7 nA | 9.0 nA | CI |
| slow_cold | 1.3 V | 54.4 nA | | CI |
| fast_hot | 0.9 V | 290 nA | | CI |
| fast_hot | 1.3 V | 369 nA | 37.2 nA | CI (comparators from `signoff sim` of commit 54f2bac) |

At tt the window string (about 20 nA at 1.3 V), the detector with its divider (about 23 nA)
and the comparators take most of it. At fast_hot the sequencer's standard cells leak 266 nA, most
of it in its fourteen flip-flops, and that sets the controller's current there.

## Curves

The pictures are drawn by `make plots RUN="..."` from the runs of a whole `signoff run`
(scripts/plots.py); each names its run in its lower corner.

| Picture | Content | From |
|---|---|---|
| doc/cell_voltage.png | cell and VH over two divide-by-8 periods at tt, V_OC 1.1 V, with the model's cell | schematic with the extracted sampler, and model |
| doc/vmref.png | V_M,ref error against V_OC at the three corners, mismatch samples as dots | extracted sampler, real load |
| doc/hold_droop.png | VH droop over a 2.56 s period from the hold leakage | extracted sampler |
| doc/detector.png | the detector's rising and falling trips with mismatch | schematic |
| doc/tracking_efficiency.png | tracking efficiency against V_OC, for the bench cell and for a softer cell | model |
| doc/photocurrent.png | mean cell voltage and held value against the cell's short-circuit current | model |
| doc/sampler_layout.png | the sampler's layout | layout |

## Light level

Five open-load clocks (100 ms) settle the cell only while its photocurrent can lift 1 uF from
0.7 V_OC to V_OC with time to spare. The model at tt, V_OC 1.1 V, on the model bench's
parameters from the CI run of commit 0a99215 (doc/photocurrent.png), keeps the mean cell voltage
within 3% down to about 7 uA of short-circuit current (-0.64 % at 7 uA) and misses at 5 uA
(-7.9 %), where each low sample starts the next window lower. A longer or adaptive open-load window is what extends the range.

## Tracking efficiency

The bench's cell has its maximum power point at 0.756 V_OC, so holding it at 0.70 V_OC gives
98.1% at best, and the open-load clocks and the fall after each sample take the model to 95.6 to
96.1% over full 128-clock periods. The stretch row of 98% is therefore not met with this cell.
The same model with a softer cell whose maximum sits at 0.70 V_OC (V_OC / (n V_T) = 5.03) gives
about 98.0% at tt, V_OC 1.1 V, but such a cell settles too slowly on 1 uF for the V_M,ref rows.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise
is an estimate. The sample carries the kT/C noise of the hold, sqrt(kT / C) = 10.2 uV at 27 C on
40 pF and 11.4 uV at 70 C on 36 pF (cap_bcs), 0.0015 % of V_M,ref. The comparators' input noise
comes from a .noise analysis of CMP_H at its balance point (benches/wcmp_noise.spice), integrated
from 1 Hz to 10 kHz, which covers its 10 to 70 us delay: 97.6 uV rms at tt, 112 uV at
slow_cold and 74.9 uV at fast_hot (`signoff sim` of commit 02076b0). Both are two orders of magnitude under the 23 mV window and
under the comparators' offsets, so they widen the window edges by well under 0.1% of V_OC.

## Open items

These rows are not met or not built, with their best figures; signoff/pending holds the same
list with its reasons.

| Item | Best figure | Limit |
|---|---|---|
| run_cost (whole-circuit run on one thread) | 32.5 to 43.8 CPU-min | 20 |
| sw2_reverse (storage into a dark cell) | 8.48 nA at fast_hot | 1 nA |
| lights_off (storage into the controller, light off as MC starts) | 6.75 nA at fast_hot | 1 nA |
| V_M,ref margin at fast_hot, V_OC 1.3 V | -0.816 % (sampler bench), -0.850 % (whole circuit) | a quarter of the 1% band aimed at |
| controller current at fast_hot, V_OC 1.3 V | 369 nA | 200 nA aimed at (the limit binds at tt) |
| release_* (sequencer released on a slow ramp) | stops at the detector's trip at slow_cold | 10, 5, 0 |
| VH drift in the whole circuit against sampler_leak at tt and slow_cold | -9.1 to -16.0 fA against under 1.1 fA | within a factor of two |
| tracking efficiency (stretch) | 96.1 % | 98 % |

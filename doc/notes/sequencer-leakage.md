# Sequencer leakage at fast_hot

The synthesised sequencer is the largest load on the open cell during the sample and the largest
part of the controller current at fast_hot. The 58-cell version of commit 581add0 (15
sg13g2_dfrbpq_1, 744 transistors by the kit's subcircuits) drew 326 nA at fast_hot (ff, 70 C)
and V_OC 1.3 V in the leakage bench below, against 8.2 nA at tt and 1.1 V. That pulled V_M,ref
at fast_hot to about -0.9% of its 1% band and put the controller at 421 nA at fast_hot, 1.3 V.

## Design now

The period counter is a ripple counter. Stage 0 toggles on CLK and every later stage toggles on
the fall of the stage below, so the counter needs one inverter a stage and no adder. MC and P1
are still registered, but from the settled count before each CLK edge, so the ripple never
reaches an output. The register of MC holds its complement (idle), which resets to zero and
folds into the kept NAND that orders MC after P2. While MC is high the count is within the
first ten clocks of a period, so the low four bits alone find count 0 and the clock before P1.

| Register | Flip-flops | Reset by | Purpose |
|---|---|---|---|
| vd_sync | 2 | VD | release of VD, first stage loads a tie-high |
| div8_sync | 1 | none | first stage of the DIV8 synchroniser |
| short_period | 1 | ready | DIV8, loaded only at count 0 |
| count | 7 | ready (upper three also by short_period) | ripple counter, up |
| later_period | 1 | ready | set after the first sample |
| idle | 1 | ready | complement of MC |
| p1_reg | 1 | ready | P1 before the ordering gates |

The result is 42 cells, 14 of them flip-flops, 578 transistors. scripts/synth.tcl asserts both
counts. A cycle-level Icarus comparison against the old RTL over 200,000 random cycles of VD
and DIV8 found no difference at the ports, except that DIV8 now passes one flip-flop fewer
before count 0 takes it (the comparison fed the new RTL a DIV8 delayed by one clock).

The counter counts up, which keeps it mostly at zero during the open-load clocks. At fast_hot
a dfrbpq_1 holding one leaks 15.9 nA and one holding zero 12.5 nA, and the inverter on its
output 2.7 nA against 0.85 nA. A down counter of 39 cells was tried first. It spends the
open-load clocks at 127 to 123 and drew 273.7 nA there, against 266.4 nA for the up counter.
The up counter also takes DIV8 at the 0 to 1 step, which never clocks the upper three stages,
so their reset by short_period cannot race a clock edge.

## Measurements

benches/sequencer_leak.spice resets the sequencer, gives it three clocks (count 3, MC high, as
in the sample) and averages its supply current over 4 ms with static inputs. It sweeps the
supply from 1.3 to 0.5 V in one run (`signoff sim signoff/magvoc.toml sequencer_leak --corner C
--at vdd=V`). Currents in nA:

| Sequencer | Corner | 1.3 V | 1.1 V | 0.9 V | 0.7 V | 0.6 V | 0.5 V |
|---|---|---|---|---|---|---|---|
| 58 cells, synchronous counter | fast_hot | 326.5 | 268.2 | 225.0 | 190.2 | 174.7 | 160.1 |
| 39 cells, ripple counter down | fast_hot | 273.7 | 225.4 | 189.6 | 160.7 | 147.9 | 135.9 |
| 42 cells, ripple counter up | fast_hot | 266.4 | 219.4 | 184.5 | 156.2 | 143.6 | 131.8 |
| 58 cells, synchronous counter | tt | | 8.19 | 5.56 | 4.08 | 3.57 | 3.15 |
| 39 cells, ripple counter down | tt | 10.69 | 6.56 | 4.49 | 3.33 | 2.93 | 2.60 |
| 42 cells, ripple counter up | tt | 10.59 | 6.51 | 4.45 | 3.29 | 2.89 | 2.55 |

The 58-cell run at tt stopped at a clock edge at 1.3 V (timestep too small), so that entry is
missing.

Single cells at fast_hot, 1.3 V (0.6 V in parentheses), from a transient with the kit's ff
models at 70 C, in nA:

| Cell | State | Current |
|---|---|---|
| sg13g2_dfrbpq_1 | Q low | 12.5 (6.8) |
| sg13g2_dfrbpq_1 | Q high | 15.9 (8.9) |
| sg13g2_dfrbp_1 | Q low / high | 13.4 / 18.8 |
| sg13g2_dlhrq_1 | latch | 12.1 (6.7) |
| sg13g2_inv_1 | input low / high | 0.85 / 2.7 |
| sg13g2_nor2_1 | inputs low / one high | 1.7 / 2.3 |
| sg13g2_nand2_1 | inputs high | 5.5 |
| sg13g2_tiehi | | 0.34 |

## What is left

The cut is 18% at fast_hot, 1.3 V, which is not enough for a quarter of the V_M,ref band or for
a controller under 200 nA at fast_hot. The fourteen flip-flops alone draw about 190 nA there,
and none of the three registers that remain beside the counter and the synchronisers can be
derived from the count without a decode that the ripple could glitch. A lower supply for the
logic helps less than hoped, because most of the leakage is subthreshold current that barely
depends on the drain voltage: at 0.6 V the same logic still draws 144 nA, and 132 nA at 0.5 V.
A regulated 0.6 V rail with level shifters on five outputs would therefore save about 46% of
the logic's current, which still leaves the controller near 250 nA at fast_hot. It was not
built. Powering the logic from the storage instead of the cell would take its leakage off the
open cell during the sample entirely, but the storage can sit at 0.3 V, where the kit's cells
do not run at slow_cold, so that was not tried either.

The binding controller current is at tt and 27 C, where the logic draws 10.6 nA at 1.3 V.

## Whole circuit with the 42-cell sequencer

These runs are of commit 0272ac9, before the watch change of sequencer-vd-release-step.md. At
fast_hot the counter left reset one clock early, and at tt it left on time (VD at 62.1 ms,
ready at 0.10 s).

| Figure | fast_hot, V_OC 1.3 V | tt, V_OC 1.3 V | slow_cold, V_OC 0.9 V |
|---|---|---|---|
| ictl_na, from the cell node less the storage's share | 370.2 | 81.3 | 45.7 |
| ivdd_na, the controller's VDD pin alone | 362.9 | 79.2 | 42.6 |
| vh_err_pct, worst over the run | -0.850 | -0.352 | -0.034 |
| first_vh_err_pct | -0.493 | -0.044 | -0.004 |
| vcell_err_pct | -0.423 | 0.359 | 0.750 |
| cpu_min | 35.5 | 30.7 | 28.9 |

At fast_hot the held value after the first sample, which follows ten open-load clocks, is
-0.49%, and after each five-clock sample it is -0.85% (second sample) and -0.81% (third). In the
waveforms the cell stands at 0.9942 V_OC at the end of the first sample and is still rising at
the five-clock samples, where it reaches only 0.9906 and 0.9911 V_OC. Its shortfall after ten
clocks is mostly the controller's load, whose 370 nA on the cell's slope of 8 I_SC / V_OC
(61.5 uA/V at 1.3 V) is about 6 mV. The five-clock samples add about 0.35% of V_OC of settling,
so they set the worst case, and cutting the load helps both parts. The controller current fell
from 421 nA to 370 nA.

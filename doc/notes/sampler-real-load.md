# Sampler bench with the real controller on the cell

## What failed

The first sampler bench (benches/sampler.spice, since removed, then used by signoff/sampler.toml for the
drawn sampler alone) loads the cell with ideal stand-ins: a 250 nA sink for the controller, ideal
10 nA tails under the comparator input pairs, and a behavioural load in place of SW2. A plain deck
with the real blocks on the cell (bias, detector, both window comparators and the latch, the
power switch, the window string and the sampler) was built, with MC, P1, P2 and RUN from timed
levels through kit inverters on the cell supply and ON as Q and RUN through a kit AND gate. No run
of it reached the sample. Each stopped with a time step too small at one of the events before it,
and which event depended on the tolerances:

| Settings | Stops at |
|---|---|
| supply tied to the 1 uF cell node, abstol 1e-14, chgtol 1e-18 | CMP_H setting Q (5.1 ms) |
| the same without the tight tolerances | CMP_H setting Q (5.1 ms) |
| 1 ohm and 100 pF between the cell and the blocks, abstol and chgtol | P2 falling before the sample (80.0 ms) |
| the same with chgtol at its default | P1 rising (80.0 ms) |
| the same with method=trap and xmu=0.49 | CMP_L releasing as the cell passes VH (2.1 ms) |
| 100 us step limit | CMP_L releasing (2.1 ms) |
| 1 ohm and 100 pF, abstol and chgtol, rshunt 1e12 | P2 falling before the sample (80.0 ms) |

Every run was at tt, V_OC 1.3 V, by hand from the deck that signoff writes. At slow_cold the
operating point did not converge and the transient started from an empty cell.

## Cause

These are the folds of the whole circuit (the design review's D5). PSP 103 under OSDI has no
voltage limiting and ignores gmin, so one diverged Newton iterate at a comparator's snap or a
driver edge leaves a state that no retry recovers. With the controller's 170 transistors on the
cell, a run of 117 ms meets about ten such events, and a single run has to cross all of them.

## Fix

The sampler bench in signoff/magvoc.toml is now a command bench, benches/sampler_load.py, which
runs in segments with the whole-circuit runner (benches/restart.py) and restarts from the last
accepted point after every NaN. It takes spice/magvoc.spice unchanged and replaces only the
sequencer, by a stand-in in benches/sampler_load_cells.spice. The stand-in drives MC, P1 and P2
from timed levels (benches/sampler_load_fixture.spice) through 10 kohm and two kit inverters each,
and makes RUN and ON with the same gates as the synthesised sequencer (RUN = not MC,
ON = Q and RUN). The order is that of the first bench: four open-load clocks from a cell at
0.68 V_OC, P1 in the fifth clock, P2 3 us after P1 falls, and MC 3 us after that. SW2 then pulls
the cell back into the window, into 47 uF held at 0.3 V at V_OC 1.3 V and at 0.6 V at V_OC 0.9 V
(the two cases of review item D1), and the window regulates for the rest of the run.

Four things needed more than the runner already did.

1. The controller's operating point does not converge, even with no `.ic` at all (gmin and
   source stepping both fail). The first segment therefore starts from uic, with only the cell
   and the storage given, and the blocks settle within about 100 us. VH cannot be given there,
   because the kit's cap_cmim has its plate behind 55 mohm and a plate that starts at zero
   empties VH at the first step. Giving the plates too made the first step fail at fast_hot,
   V_OC 1.3 V (S1's long device). The first segment now ends at 0.5 ms, and the restart there,
   which has every node, sets VH, the share plate, the middle of S2 and their ten plates to
   0.6895 V_OC (`adjust` in the runner's settings).
2. With reltol 1e-4 in the window, Q made extra edges (at fast_hot, V_OC 1.3 V, seven rises of Q
   in the 12 ms where a run at reltol 1e-6 has four), so the window's events were wrong though
   the held value was not. The open-load clocks run at reltol 1e-4, and every segment from 2 us
   before P1 falls runs at reltol 1e-5 (`rescue_from`).
3. At fast_hot, V_OC 0.9 V, in a version that still started VH empty, a solve in the open-load
   clocks left Q near mid-rail for 7 ms, with 5 uA of crossover current from the cell, and the
   sample came out 1.6% low. A watch on the latch (`LatchWatch`) stops a segment as soon as Q
   has stayed between 20% and 80% of VDD for 5 us, and the run goes on from the row before with
   the rescue options.
4. The first bench measures VH at one instant, 17 ms after P2. On the real load VH moves with
   the cell's ripple in the window, 0.35 to 0.56 mV peak to peak, so the held value is now the
   mean of VH over whole window cycles (between rises of Q from 5 to 17 ms after P2). The first
   bench also delays its pull by 2 ms so that the share settles before the cell moves. Here the
   cell falls at once, and VH follows it by about 0.4 mV/ms, so the share is taken as settled
   when 0.3 of the difference between VH and the share plate (the charge still to move) is
   under 0.1% of VH.

The runner's new settings (`initial_ic`, `adjust` and `rescue_from`) default to what the system
and startup benches did before.

## Tolerance attempts

Each at the nominal point, from the version of the bench that still started VH empty, with the
held value taken as in point 4. The run at reltol 1e-6 needed no restart at all.

| Options | Corner, V_OC | vmref_err_pct | Rises of Q, 5 to 17 ms after P2 | CPU-min |
|---|---|---|---|---|
| reltol 1e-6, tmax 10 us | fast_hot, 1.3 V | -0.4905 | 4, every 3.30 ms | 3.5 |
| reltol 1e-5, tmax 20 us | fast_hot, 1.3 V | -0.4919 | 4 | 1.6 |
| reltol 1e-4, tmax 20 us | fast_hot, 1.3 V | -0.4913 | 7, three of them spurious | 0.9 |
| 1e-4, then 1e-5 from the sample, abstol 1e-12, chgtol 1e-14 | fast_hot, 1.3 V | -0.4920 | 4, every 3.21 to 3.27 ms | 0.7 |
| 1e-4, then 1e-5 from the sample, abstol 1e-14, chgtol 1e-18 | fast_hot, 1.3 V | -0.4919 | 4, every 3.30 ms | 1.5 |
| reltol 1e-6, tmax 10 us | slow_cold, 0.9 V | -0.0323 | | 3.4 |
| 1e-4, then 1e-5 from the sample, abstol 1e-14, chgtol 1e-18 | slow_cold, 0.9 V | -0.0338 | | 1.5 |

The last setting of each corner is the one the bench uses. It agrees with the run at reltol 1e-6
within 0.0015 points of vmref_err_pct and keeps the window's period. The looser abstol and chgtol
would halve the cost, but they shorten the period by 1 to 3%.

## Results

From `signoff sim signoff/magvoc.toml sampler --corner X --at vdd=0.9,1.3 --samples 0` at
commit b202d33, on the extracted sampler, against the first bench on the same corners
(`signoff sim signoff/sampler.toml sampler`, same options). The load is the cell's whole current
over the 2 ms before the sample.

| Corner | V_OC | vmref_err_pct, real load | first bench | load, real | first bench | share_settle_us, real | first bench |
|---|---|---|---|---|---|---|---|
| tt | 0.9 V | -0.041 % | -0.315 % | 65.4 nA | 290 nA | 35.1 | 35.8 |
| tt | 1.3 V | -0.361 % | -0.672 % | 82.7 nA | 299 nA | 1.28 | 1.3 |
| slow_cold | 0.9 V | -0.034 % | -0.326 % | 45.8 nA | 285 nA | 493 | 605 |
| slow_cold | 1.3 V | -0.339 % | -0.674 % | 58.2 nA | 292 nA | 3.19 | 3.3 |
| fast_hot | 0.9 V | -0.130 % | -0.315 % | 154.0 nA | 314 nA | 3.90 | 3.9 |
| fast_hot | 1.3 V | -0.497 % | -0.692 % | 194.7 nA | 332 nA | 0.67 | 0.7 |

The real controller loads the open cell by 46 to 195 nA, well under the first bench's 250 nA sink
(285 to 332 nA with the string and the tails), so the first bench overstated the load term. Most
of what remains is the cell still settling at the sample (-0.32 to -0.34% at V_OC 1.3 V), which
the load does not change. Every hold settles within 1.9 ms of P2.

With mismatch (`--corner tt --at vdd=0.9,1.3 --samples 30`) all 60 samples ran to their end.
vmref_err_pct lies between -0.380 % (sample 6) and -0.346 % at V_OC 1.3 V and between -0.059 % and
-0.027 % at V_OC 0.9 V, with a sigma of 0.008 points at both, against -0.693 % at worst for the
first bench. The window moves more with mismatch than the held value does. Across the 30 samples
at V_OC 1.3 V it is 20.3 to 33.9 mV wide (28.8 mV at the nominal point), its bottom sits between
5.5 mV under and 4.1 mV over VH, which is CMP_L's offset and delay, and it cycles every 2.5 to
4.1 ms.

A run costs 1.4 to 2.5 CPU-min on one thread (1.8 on average over 68 runs), restarts and the
flattening included, against about 0.2 for the first bench. Of that, 0.5 to 0.6 CPU-min go to the
100 ms of open-load clocks, 0.2 to 0.4 to the 50 us around the sample and 0.9 to 1.1 to the 18 ms
of window regulation, with 0 to 6 restarts. The runs shared the machine with other jobs, which
makes the CPU time vary by some 20% from run to run. The 66 runs of a full sign-off add about
120 CPU-min, some 15 minutes of wall time on eight cores.

## Status

Fixed. vmref_accuracy and vmref_mismatch come from the real load, and review_d3 is off the
pending list.

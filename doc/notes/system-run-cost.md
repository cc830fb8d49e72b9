# Cost of the whole-circuit run

## What failed

A divide-by-8 run from a dark cell to the end of the second period after the first sample
costs far more than the 20 CPU-min that the plan budgets for one thread. The window events
dominate: every rise and fall of Q comes with a comparator snapping, and at the step sizes that
the tracking phase allows one in two such events ends in a failed Newton solve and a restart.

## Where the time goes

All runs below start from one accepted state at 0.302 s of a tt run (V_OC 1.1 V, the first
sample just taken) and run 10 ms of tracking, three window cycles, with the watch on. The
numbers are the total CPU time of the segments on one thread.

| tmax | options | restarts | points | CPU-s |
|---|---|---|---|---|
| 5 us | trap, reltol 1e-4, abstol 1e-14, chgtol 1e-18 | 8 | 4470 | 117 |
| 20 us | same, trtol 1 | 1 | 5616 | 119 |
| 20 us | same, trtol 0.3 | 0 | 10451 | 196 |
| 20 us | trap, reltol 1e-3, abstol 1e-12, chgtol 1e-14 | 11 | 835 | 61 |
| 20 us | same, xmu 0.49 | 10 | 834 | 59 |
| 5 us | same, without xmu | 4 | 2190 | 59 |
| 10 us | same, xmu 0.49 | 8 | 1299 | 56 |
| 50 us | same, xmu 0.49 | 20 | 726 | 91 |

A restart costs about 4 CPU-s: 2.0 s to read the netlist with the kit's model libraries, 0.3 s
more for 946 `.ic` and `.save` lines, 0.35 s for the deck dumps of `set ngdebug`, and about
0.8 s for the operating point and the first short steps. A time point costs about 20 ms, four
to five Newton iterations of 4 ms on 4719 equations. The strict tolerances of the first cut
(chgtol 1e-18) double the points and are not needed once the clock edges carry their own
corners and the watch guards the logic. Dense time points after a restart (every 1 or 2 us for
300 us) pass an event in one restart but cost more in points than they save.

With the chosen settings (tmax 20 us, trap with xmu 0.49, reltol 1e-3, abstol 1e-12, chgtol
1e-14) tracking costs about 6 CPU-s per simulated ms, so the 0.44 s of tracking in a run costs
about 45 CPU-min. In the CI run the whole runs took 49 to 69 CPU-min (56 at tt, V_OC 1.1 V).

## Second round, at V_OC 1.3 V

At V_OC 1.3 V the window cycles every 3.2 ms and each rise and fall of Q ended in three to five
restarts that each moved only a few microseconds, so tracking cost about 11 CPU-s per simulated
ms, twice the 1.1 V figure. All runs below start from one accepted state at 0.2825 s of a tt
run (V_OC 1.3 V, tracking) and run 17.5 ms, about five window cycles, on a loaded machine, so
the CPU times carry some noise.

| attempt | restarts | points | CPU-min |
|---|---|---|---|
| as before (trap, tmax 20 us) | 26 | 1531 | 3.25 |
| gear, reltol 1e-3 (from 0.23 s, same stretch) | about the same count as trap | | not better |
| after a NaN, steps of 0.5 us for 50 us | 10 | 5624 | 2.66 |
| after a NaN, steps of 0.2 us for 40 us | 10 | | slower than 0.5 us |
| after a NaN, steps of 1 us for 20 us | 13 | 2292 | 1.72 |
| same, and the netlist flattened once with shared model cards | 14 | 2362 | 1.18 |

The short steps are forced by a PWL source with a corner every step, only in the segment that
follows a NaN. They take an event in one restart instead of three to five.

The flattened netlist attacks the restart itself. Each kit transistor is a subcircuit that
includes the kit's parameter library and defines its own model cards, so a deck with 942
transistors expands about 5500 cards with numparam before its first step (1.7 of the 2.4 CPU-s
that a restart spent before the operating point). We now expand the circuit once per run, from
the deck dump that ngdebug writes, give every group of identical cards one shared card (265
remain), and start each segment from that flat netlist. A segment then reads and solves its
operating point in about 0.7 CPU-s. A 2 ms run from the same state gave the same waveforms as
the hierarchical deck to within 1.2 uV on every node; the time steps differ slightly because
the cards are printed with 16 digits and the matrix is ordered differently. The deck dumps that
ngdebug writes at every restart (about 150 MB, read by nothing) go to /dev/null.

Since then every rising clock edge also runs as its own short segment with gear
(doc/notes/system-count-skip-1v3.md), which adds two segment starts and about 3 CPU-s per
clock. In the CI run of commit 7691a7d the seven system runs cost 38.8 to 50.5 CPU-min each
(41.2 at tt, V_OC 1.1 V, against 56 before), with 398 to 552 restarts, and the whole CI took
60 minutes on 8 cores. The row run_cost stays open with that figure.

## What would bring it down

Fewer transistors evaluated at every iteration: the sequencer's 57 cells hold 772 of the 942
transistors and switch only at clock edges, and the window string's 200 rhigh units could be
drawn as nine, which cut each iteration by about 15% in an earlier trial. A restart that keeps the
netlist in memory would need the shared ngspice library to take new `.ic` values, which it does
not. The run's CPU time, restarts and accepted
points are printed as figures of the system and startup benches (cpu_min, restarts, points).

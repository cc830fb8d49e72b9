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

## What would bring it down

Fewer transistors evaluated at every iteration: the sequencer's 57 cells hold 772 of the 942
transistors and switch only at clock edges, and the window string's 200 rhigh units could be
drawn as nine, which cut each iteration by about 15% in an earlier trial. A cheaper restart
would need the netlist kept in memory between segments (the shared ngspice library), which the
restart from `.ic` does not allow as it stands. The run's CPU time, restarts and accepted
points are printed as figures of the system and startup benches (cpu_min, restarts, points).

# Whole-circuit runs stopping with "trouble with node vcell"

The system bench stops with "Timestep too small ... trouble with node vcell" at one of a few
events: the cell crossing the storage near 47 ms, the detector trip near 62 ms, or a clock edge
at 150 ms. The node name is not the cause. With `set ngdebug` before `run`, ngspice prints
"non-convergence, node vcell is nan" for every retry before it gives up: the whole solution
vector is NaN, and vcell is named because it is the first node of the matrix (the first line of
the deck that is not a model or a subcircuit is the cell on vcell).

## How one bad iteration ends the run

The MOSFETs (PSP 103) and the kit resistors (r3_cmc) are OSDI models. PSP has no voltage
limiting, so a Newton iteration that starts far from the answer can throw some nodes to
unphysical voltages. In the failing runs the log then shows the r3_cmc warning "V(i1,c) voltage
is greater than specified by vmax" on the detector's divider units, which sit on megohm nodes.
A few iterations later the solution is NaN.

When a time point fails, ngspice cuts the step by eight and tries again. In these runs every
retry is NaN as well, down to the 2.5e-16 s limit, so the failed iteration leaves something behind
that the retry does not reset. The OSDI load takes its starting voltages from the previous
iterate (`CKTrhsOld`) and keeps its limiting state in the same state vector that it writes on
every iteration. We did not confirm which of the two carries the NaN into the retry. Either way a run never recovers once one iteration has
gone astray, which is why the step in the message is always 2.5e-16 s.

The first bad iteration comes where a regenerative node folds over (a comparator or the
detector snapping, a flip-flop's latch) while the step is long. Every setting that changes the
step sequence moves the failure to another event, so there is not one numerical setting that
cures it. The runs below are the evidence. Each event has its own note:
system-abort-storage-crossing.md, system-abort-detector-trip.md and system-abort-clock-edge.md.

## Runs

Every run is at tt, V_OC 1.1 V, trap, reltol 1e-4, abstol 1e-14, chgtol 1e-18, tmax 200 us and
uic unless the row says otherwise. "System" is the deck that signoff writes for the system bench.
"Detector and sequencer" is benches/repro/trip_abort.spice. "No sequencer" is the system with
the sequencer's outputs held at their reset levels by 0 V sources (a diagnostic only).

| deck | change | result |
|---|---|---|
| system | none | stops at 62.105 ms |
| system | abstol 1e-12 | stops at 62.279 ms |
| system | itl4 100 | stops at 62.105 ms |
| system | tmax 20 us | stops at 62.291 ms |
| system | xmu 0.49 | stops at 62.184 ms |
| system | xmu 0.49, trtol 1 | stops at 62.244 ms |
| system | rshunt 1e12 | passes the trip, stops at 150.000 ms |
| system | rshunt 1e12, clock source ramp 100 ps | passes the trip, stops at 150.000 ms |
| system | rshunt 1e12, xmu 0.49, clock source ramp 100 ps | stops at 62.317 ms |
| system | xmu 0.49, clock source ramp 100 ps | stops at 62.284 ms |
| system | no power switch | stops at 62.124 ms |
| no sequencer | none | stops at 47.637 ms |
| no sequencer | rshunt 1e12 | runs to 200 ms |
| no sequencer | rshunt 1e13 | stops at 47.637 ms |
| no sequencer | 1 Tohm on every power switch node | stops at 47.638 ms |
| no sequencer | gmin 1e-10 | stops at 47.637 ms |
| no sequencer | xmu 0.49 | runs to 200 ms |
| no sequencer | trtol 1 | runs to 200 ms |
| no sequencer | cshunt 0.1 fF | stops at 62.085 ms |
| detector and sequencer | none | stops at 62.091 ms |
| detector and sequencer | gear, maxord 2 | stops at 62.075 ms |
| detector and sequencer | xmu 0.49 | stops at 150.000 ms |
| detector and sequencer | rshunt 1e12 | runs to 200 ms |
| detector and sequencer | rshunt 1e13 | stops at 150.000 ms |
| detector and sequencer | rshunt 1e15 | stops at 62.091 ms |
| detector and sequencer | pivtol 1e-20 or pivrel 0.1 | stops at 62.091 ms |
| detector and sequencer | xmu 0.49, rshunt 1e12 | stops at 62.106 ms |
| detector and sequencer | trtol 1 | stops at 62.087 ms |
| detector and sequencer | VD through two kit inverters | stops at 62.045 ms |
| detector and sequencer | linear 2 Mohm resistors for rhigh | stops at 150.000 ms |

None of these is a fix. rshunt 1e12 runs two of the decks through, but it hangs 1 Tohm on every
node, which drains the 28 pF hold capacitor of the sampler with a 28 s time constant (about 9 mV
over one divide-by-8 period at 0.77 V), so it would bias vcell_err_pct by about 1 %.

The KLU solver was also tried on the system deck. It had not finished after more than 20 minutes
of CPU time, where the default solver reaches the trip in 35 s, so it is not usable as it stands.

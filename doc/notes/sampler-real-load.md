# Sampler bench with the real controller on the cell

## What failed

The sampler bench loads the cell with ideal stand-ins: a 250 nA sink for the controller, ideal
10 nA tails under the comparator input pairs, and a behavioural load in place of SW2. A version of
the bench with the real blocks on the cell (bias, detector, both window comparators and the latch,
the power switch, the window string and the sampler) was built, with MC, P1, P2 and RUN from timed
levels through kit inverters on the cell supply and ON as Q and RUN through a kit AND gate. No
run of it reached the sample. Each stopped with a time step too small at one of the events
before it, and which event depended on the tolerances:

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

These are the folds of the whole circuit (the design review's D5): PSP 103 under OSDI has no
voltage limiting and ignores gmin, so one diverged Newton iterate at a comparator's snap or a
driver edge leaves a state that no retry recovers. With the controller's 170 transistors on the
cell, a run of 117 ms meets about ten such events, and so far every run met one that it could not
cross. The whole-circuit benches cross them by restarting from the last accepted point, and that
machinery is tied to their fixture.

## What the runs did show

The controller's current from the open cell, averaged over the fourth MC clock (60 to 79 ms), is
81.2 nA at tt and 179.6 nA at fast_hot, both at V_OC 1.3 V, with CMP_L's boost on ON. The 250 nA
sink of the committed bench is above both, so the load term of vmref_err_pct is not understated
at those points. The comparator kick-back on VH and the real SW2 after the sample are not covered.

## Status

Open, listed as review_d3 in signoff/pending. The committed sampler bench is unchanged. The next
step is a command bench that runs the sampler deck in segments restarted from the last accepted
point, as the whole-circuit benches do.

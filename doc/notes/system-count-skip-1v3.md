# Whole-circuit runs at V_OC 1.3 V: the counter skips the sample

## What failed

In the CI run of commit 2c92b84, the system bench at tt and at fast_hot, both at V_OC 1.3 V,
gave no figures. After the detector's release the counter jumped at a rising CLK edge (tt: 1 to
3 at 0.14 s, 8 to 11 at 0.26 s; fast_hot: 7 to 11 at 0.26 s), so it passed the count of the
first sample without P1. MC fell with VH still empty, RUN rose, SW2 pulled the cell down to
about 0.52 V, VD fell and reset the sequencer, and the loop repeated (wave.npz of each run,
columns count_0 to count_6). The runs at V_OC 0.9 and 1.1 V counted correctly.

## Cause

Trapezoidal integration at the clock edge, not the circuit. We took the accepted state at
0.23 s of the tt run (V_OC 1.3 V, count 7) and ran it across the edges at 0.24 and 0.26 s three
times, changing only the options:

| options | count after 0.24 s | after 0.26 s |
|---|---|---|
| trap, xmu 0.49, reltol 1e-3 (the run's own) | 12 (wrong) | 13 |
| gear, reltol 1e-3 | 8 | 9 |
| trap, xmu 0.49, reltol 1e-4, chgtol 1e-16 | 8 | 9 |

The CI run itself, from the same state but with a longer segment, got 0.24 s right and 0.26 s
wrong, so the outcome follows the step history. Trap barely damps the fast internal nodes of
the flip-flops, and with the quicker logic of a 1.3 V supply a step across the edge can leave
bit 0 or bit 1 toggled twice. The sequencer's own bench, with gear, counts correctly at 1.3 V.

## Fix

A first fix only checked the counter: the logic watch of the system bench stopped a segment
whose counter did not move on by one, or to zero, across a rising edge, and ran the next
millisecond with gear and reltol 1e-4. At tt, V_OC 1.3 V it caught two bad edges (0.18 and
0.22 s), but at 0.28 s the counter stepped correctly while P1's flip-flop missed its capture, so
the first sample was never shared, VH stayed at 5 mV, SW2 pulled the cell down to 0.51 V and VD
reset the sequencer. A check for every flip-flop would have to repeat the RTL.

So every rising edge now runs with gear and reltol 1e-4: each segment stops 1 us ahead of the
next edge, and a short segment carries the edge and the next 50 us before trap takes over
again. That costs two more segment starts per clock and about 3 CPU-s for each edge segment.
The counter rule stays in the watch, with the rescue after it, as a guard.

# First period of 128 clocks after a slow VD release

## What failed

A whole-circuit run at tt, V_OC 1.3 V (validation run before the CI run of this change) took
its first sample at 0.28 s and then no other: short_period stayed low, so the periods after the
first ran 128 clocks instead of 16. At the clock edge where VD's release was sampled (0.06 s),
vd_sync[0] took the new VD but div8_sync[0] did not, so div8_sync[1] rose one clock after
ready. The counter then read the old DIV8 at its first count 0.

## Cause

Both synchronisers were reset by VD itself. The detector's output rises slowly (nanoamperes into
the flip-flops' reset inputs), and two flip-flops whose reset inputs switch at slightly
different levels can leave reset on different sides of a clock edge. The outcome followed the
step history at that edge, which is what this kind of race looks like in a simulator.

## Fix

The DIV8 synchroniser has no reset now (rtl/sequencer.sv). It keeps sampling DIV8 while VD is
low, so it holds the pin's value two clocks before ready can rise. The sequencer's own bench
still gives 10 and 5 MC clocks and no RUN before P2 at all three corners.

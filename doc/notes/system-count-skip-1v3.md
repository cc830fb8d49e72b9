# Whole-circuit runs at V_OC 1.3 V: the counter skips the sample

## What failed

In the CI run, the system bench at tt and at fast_hot, both at V_OC 1.3 V, gave no figures.
After the detector's release the counter jumped at a rising CLK edge (tt: 8 to 11 at 0.28 s;
fast_hot: 7 to 11 at 0.26 s), so it passed the count of the first sample without P1. MC fell
with VH still empty, RUN rose, SW2 pulled the cell down to about 0.52 V, VD fell and reset the
sequencer, and the loop repeated (wave.npz of each run, columns count_0 to count_6). The runs
at V_OC 0.9 and 1.1 V count correctly.

## Cause

Not settled. In both cases bit 1 did not follow the increment while the bits above it did,
which is what a hold race on the counter's short Q-to-D paths would give with the fast logic
of a 1.3 V supply (the bench clock comes from one kit inverter that drives all fifteen
flip-flops with no buffer). It is also what a Newton solve landing in the wrong basin at the
edge would give, and the logic watch lets any flip-flop change within 20 us of a rising edge,
so it could not tell the two apart. The sequencer's own bench, with first-order integration,
counts correctly at 1.3 V.

## Fix, to come

The watch is to check that the counter moves by exactly one, or to zero, at each rising edge,
which separates a numerical wrong state from a real race. If the race is real, the IP gets a
clock buffer and a hold check of the counter's paths at the fast corner. Until then the V_OC
1.3 V points stay open in signoff/pending.

# Latch flipping within one time step

In the comparator bench the latch sometimes lost its state with both inputs low, in a single
step of 0.2 to 0.4 us during which a comparator's second stage switched. Its nodes hold about
2 fF, so a full swing is about 1 fC of charge. The simulator's default charge tolerance is
10 fC, so the local truncation test accepted steps in which the Newton solution had jumped to
the other stable state.

The benches now set the charge tolerance to 1e-18 C. A run with the default step limit and one
limited to 0.5 us then agree to 0.1 us on every delay, and a run limited to 50 ns steps gives
the same edges within 0.4 us.

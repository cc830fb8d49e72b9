# Whole-circuit run stuck on a restart with the latch between the rails

## What failed

In the clean-clone CI run of commit 4c3d5f3 two of the eight whole-circuit runs stopped without
figures: fast_hot, V_OC 0.9 V at 0.7206 s and slow_cold, V_OC 1.3 V at 0.7010 s. Each ended with
"made no progress (watch)" after the same restart had been rejected by the logic watch several
times in a row. Seven rows (mean_cell_voltage, fall_after_mc, sample_period, sample_gap,
first_sample, tracking_floor, supervisor_drops) had no value at those points, so the run was
SIGNOFF FAIL. The same points had run through in the CI run of commit 7691a7d. Since then the
bias start-up capacitor and CMP_L's boost had changed (bias-crossing-start.md,
wcmp-crossing-tail.md), which moves the step history of every run.

## Cause

Both runs had a NaN in the middle of the latch's snap, as CMP_H set it. The last accepted row
held Q at 0.32 V of 0.64 V (and 0.46 of 0.92 V), with SETQ and CLRQ both still low. The restart
solves its operating point from that row, and the latch fell to VSS within 2 ns, then rose
0.9 us later as SETQ rose. The watch took the fall for a latch cleared without CLRQ and
restarted from the same row, which gave the same fall every time. Rerunning the last deck of the
fast_hot run confirmed the sequence.

## Fix

After a rewind to a row with the latch between the rails, the watch leaves the latch's first
settling to a rail unjudged, because the operating point picks the side and no comparator
caused it. From that rail on, every change needs its SETQ or CLRQ as before, and a latch that
stays between the rails is still caught after 5 us (tests in tests/test_figures.py, Watch).
Restarted from the two stuck rows, both runs went on past the point (20 ms each). The two points
were then run whole with `signoff sim` on commit 4334e4a, and every whole-circuit row is met
there: mean cell voltage -0.186 % at fast_hot, V_OC 0.9 V (41.3 CPU-min) and +0.727 % at
slow_cold, V_OC 1.3 V (36.9 CPU-min), fall after MC 1.65 and 6.24 ms, tracking floor 0.616 and
0.893 V, no VD falls.

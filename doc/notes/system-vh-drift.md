# VH over a hold in the whole circuit

## What failed

The system bench read VH's droop as the difference between VH 2 ms after the share and VH just
before the next P1. In the CI run of commit 7691a7d that gave +0.35 to +0.72 mV per hold at tt and
slow_cold and +2.0 to +2.4 mV at fast_hot, 47 to 492 fA on 40 pF, against 1 fA (tt) and 68 fA
(fast_hot) from sampler_leak.

## Cause of the large figure

VH follows the cell. A least-squares fit of VH against the cell voltage, time and Q over each hold
of the eight CI waveforms gives 3.6 to 6.5 mV of VH per volt of cell, the coupling of the
comparator inputs and the sampler's switches. Just before P1 the cell sits at V_OC (MC has opened
the load path four clocks earlier), while 2 ms after the share it is on its way down to 0.7 V_OC,
so the two readings were 110 to 350 mV of cell apart. That explains the whole figure, and its
growth at fast_hot, where the coupling is largest.

## Fix

The bench now reads VH at every release of CMP_H (SETQ falling) within the hold, where the cell
stands at the same point of the window each time, and fits a line through those readings
(figures.drift). It prints the slope as vh_leak_fa, its standard error as vh_leak_error_fa, and
the slope over the hold as vh_droop_mv. Applied to the CI waveforms of commit 7691a7d:

| Point | Hold 1 | Hold 2 | sampler_leak at the three window points |
|---|---|---|---|
| tt, 0.9 V | -12.4 +- 0.6 fA | -10.7 +- 1.2 fA | +0.11, -0.43, +0.73 fA |
| tt, 1.1 V | -11.0 +- 0.6 fA | -14.1 +- 0.2 fA | |
| tt, 1.3 V | -17.3 +- 0.6 fA | -12.0 +- 0.5 fA | +0.14, -0.58, +1.07 fA |
| slow_cold, 0.9 V | -10.4 +- 0.7 fA | -9.5 +- 0.2 fA | |
| slow_cold, 1.3 V | -16.7 +- 0.4 fA | -18.2 +- 0.4 fA | +0.07, -0.02, +0.16 fA |
| fast_hot, 0.9 V | +0.8 +- 0.9 fA | +2.4 +- 0.6 fA | -4.3, -49.7, +44.7 fA |
| fast_hot, 1.3 V | -5.1 +- 1.1 fA | -4.8 +- 0.8 fA | -6.6, -68.2, +66.5 fA |

At fast_hot the drift sits well inside the range that sampler_leak gives over the window, whose
signs cancel as the cell swings. At tt and slow_cold VH loses 10 to 18 fA (0.05 to 0.09 mV over a
hold, about 0.01% of V_M,ref), ten times what sampler_leak finds there.

## Attempts at the remaining 10 to 18 fA

All from one accepted state at 0.32 s of a tt run at V_OC 1.3 V (the first hold just begun),
40 ms of tracking, eleven releases of CMP_H:

| Settings of the segments | Drift | Restarts | CPU-min |
|---|---|---|---|
| as committed (trap, reltol 1e-3, abstol 1e-12, chgtol 1e-14) | -24.6 +- 4.1 fA | 34 | 2.7 |
| abstol 1e-13 | -19.2 +- 2.3 fA | 34 | 2.6 |
| reltol 1e-4, abstol 1e-14, chgtol 1e-16, rescue the same with gear | -16.7 +- 0.5 fA | 26 | 4.0 |
| KLU, which keeps VH's charge in the sampler bench | did not run as committed: KLU cannot take `.ic` on the nodes inside resistor strings; with those left to the operating point, 0.16 ms took 2 CPU-min | | |
| VH held by a source at its held value, current integrated between releases | -155 to +3020 fA per window cycle; the integral of a source current at the accepted points alone cannot resolve femtoamperes | 30 | 2.4 |

The tolerances move the figure little, and the restarts account for about a third of it (VH
changes by -5.7 uV in total across the 26 restarts of the tight run, against -16.7 uV over the
40 ms). Whether the rest is the sparse solver losing charge on the floating node, as the sampler
bench found with its own node, or a path from VH that sampler_leak's stand-in comparator inputs
do not have, is not settled.

## Status

Open, listed as review_d5_droop in signoff/pending. The drift is two orders under the 1% budget
of the held value, so the whole-circuit figures do not depend on it.

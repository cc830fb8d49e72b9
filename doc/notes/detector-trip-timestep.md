# Detector bench stopping at the rising trip

The detector bench stopped with "Timestep too small" at the rising trip, first at fast_hot with
the supply fed through 1 kohm, then in a few mismatch samples at every corner. At the trip the
second-stage output Y leaves the triode region of its pull-down and jumps to VDD on a few
femtofarads, and VD then moves the divider tap, which closes a regenerative loop. With 50 us
steps the simulator met that fold in one step and could not recover, and a large decoupling
capacitor on VDD made the current convergence test on that node unreachable once the step had
collapsed.

The bench feeds VDD through 1 ohm with 100 pF of decoupling, which keeps the switching current of
VD off the divider, tightens the absolute current and charge tolerances (1e-14 A, 1e-18 C) and
limits the step to 20 us. With that alone, one of 90 mismatch runs (tt, sample 18) still stopped
at the trip.

The block had no wire loads, and three attempts followed, each a full run of the 90 mismatch
samples (`signoff sim signoff/magvoc.toml detector`).

| Attempt | Samples that stop at the trip |
|---|---|
| 1. Estimated wire loads of 5 fF on OUT1, Y and VDB | four: tt 7, 26 and 28, slow_cold 26 (sample 18 then ran through) |
| 2. Attempt 1 and 10 fF on the tap, the node that VD moves through the divider's 10 Mohm | one: tt 1 |
| 3. Attempt 2 and rshunt = 1e12 in the bench | two at fast_hot, and at slow_cold some samples tripped at VDD near 0.01 V, so rshunt changes what is measured |

Each of these moved the failure to other samples, because the fold itself stays. We kept the
wire loads of attempt 2, which belong in the schematic anyway, and no rshunt. By hand, tt sample
1 then ran through with the step limited to 10 us, with reltol 1e-5, or with method=trap. The
bench now limits the step to 10 us. With that, all 90 samples run to their end (63 CPU-min in
all, about 40 CPU-s a run) and give a rising trip of 0.584 to 0.614 V, hysteresis of 80.0 to
86.7 mV, a falling trip of 0.502 to 0.529 V and no glitches.

# Model bench: the controller's load would not start

The model takes the load on the cell node from a run of the whole controller with the clock
held, at V_OC and at 0.7 V_OC. The first deck ran it as one plain transient.

## What failed

- With the supply at V_OC from the first point and every node from zero (uic), ngspice stopped
  at the initial time point ("timestep too small", node vref), also with the supply behind
  10 kohm and 1 uF.
- With the supply ramped from zero over 2 ms, the run at tt, V_OC 1.1 V passed (82.7 nA open,
  64.9 nA at 0.7 V_OC), but a ramp to 0.77 V stopped at 1.69 ms, and the same deck with the
  planted share fault stopped at 1.21 ms (node xdut.t985). Both failures fall in the ramp where
  the detector trips and the sequencer leaves reset, the folds that PSP 103 without voltage
  limiting cannot cross in one Newton solve.

## Fix

The load now runs through benches/restart.py like the whole-circuit benches: a fixture with
the supply behind 10 kohm on 1 uF charged to V_OC (benches/model/load_fixture.spice), the clock
held low, and restarted segments from the last accepted point after any NaN. At tt, V_OC 1.1 V
it gives 76.7 nA at V_OC and 71.8 nA at 0.7 V_OC for 2.1 CPU-min for the whole model bench.
The difference from the ramped deck's 82.7 nA is the state the comparators and the latch settle
into from the two starts; both are the open-load state with the clock still.

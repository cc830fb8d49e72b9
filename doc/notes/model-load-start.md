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
the clock held low and restarted segments from the last accepted point after any NaN
(benches/model/load_fixture.spice). A first version started from uic with the cell node at
V_OC, VH at 0.6895 V_OC and the supply a voltage source behind 10 kohm. It ran at tt (76.7 nA
at V_OC, 71.8 nA at 0.7 V_OC) but turned NaN in its first step at fast_hot, V_OC 1.3 V, so no
row was written to restart from. It now starts as the V_M,ref bench does: the cell capacitor at
0.68 V_OC, VH empty and set at the first restart (0.5 ms), and the supply a current of
(target - cell) / 1 kohm, so that no voltage source meets an inconsistent first point. At
fast_hot, V_OC 1.3 V, it gives 493 nA at V_OC and 376 nA at 0.7 V_OC with the 58-cell sequencer,
and the whole model bench costs 2.5 CPU-min.

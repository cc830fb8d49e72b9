# Whole circuit stopping at the detector trip

The system bench stops at 62.1 ms, when the cell node reaches 0.60 V and the detector's second
stage output Y starts to rise. At the last accepted point Y is at 20 to 70 mV and the step before
was the full 200 us. The next point fails with a NaN solution, as described in
system-abort-nan.md.

## Smallest deck

benches/repro/trip_abort.spice holds the cell on 1 uF, the bias, the detector and the sequencer
with its clock inverter, and nothing else. It stops at 62.091 ms. The same cell, bias and
detector with one kit inverter on VD run through the trip (VD rises at about 62 ms and the run
ends at 80 ms), so the failure needs the sequencer on VD but not the rest of the controller.

| change to the deck | result |
|---|---|
| none | stops at 62.091 ms |
| VD into the sequencer through two kit inverters | stops at 62.045 ms |
| linear 2 Mohm resistors in place of rhigh in the bias and detector | passes, stops at 150 ms |
| xmu 0.49 | passes, stops at 150 ms |
| trtol 1 | stops at 62.087 ms |
| gear, maxord 2 | stops at 62.075 ms |

## Cause

In the runs that pass, the whole trip (Y from 16 mV to VDD, VD from 0 to VDD) is taken in two or
three steps of 100 to 200 us. The detector's loop is a real fold: once the tap passes VREF the
hysteresis switch opens and Y snaps on a few femtofarads. Newton has to find the other branch in
one long step, and whether it does depends on details such as the sequencer's load on VD. A
sharper VD edge into the flip-flops' reset pins does not change this, so the slow VD edge is not
the cause. We found no circuit fault here. The trip is a legitimate fast event, and the open
problem is the simulator's lack of recovery after one failed iteration.

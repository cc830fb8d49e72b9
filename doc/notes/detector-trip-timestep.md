# Detector bench stopping at the rising trip

The detector bench stopped with "Timestep too small" at the rising trip, first at fast_hot with
the supply fed through 1 kohm, then in a few mismatch samples at every corner. At the trip the
second-stage output Y leaves the triode region of its pull-down and jumps to VDD on a few
femtofarads. With 50 us steps the simulator met that fold in one step and could not recover, and
a large decoupling capacitor on VDD made the current convergence test on that node unreachable
once the step had collapsed.

The bench now feeds VDD through 1 ohm with 100 pF of decoupling, which keeps the switching
current of VD off the divider, tightens the
absolute current and charge tolerances (1e-14 A, 1e-18 C) and limits the step to 20 us. All 30
mismatch runs (10 at each corner) and the three nominal runs complete.

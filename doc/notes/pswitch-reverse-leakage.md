# pswitch: reverse current at fast_hot

## What failed

With the storage at 0.6 V and the cell at 0.3 V, the current out of the storage is 0.2 to 0.5 nA
at tt and slow_cold but 8 to 10 nA at fast_hot, against the 1 nA row. Almost all of it is the
channel leakage of SW2, whose gate and n-well already sit at VSTO in that state.

## Cause

SW2 is sized by the 20 mV case at slow_cold: 25 uA with 20 mV across and the gate pulled to
about VSS at 0 C on the ss models. The same LV PMOS with V_GS = 0 leaks, at ff and 70 C, about
1/5000 of that triode current, and the ratio barely moves with L (0.25 to 2 um were tried). We
need 1/25000. Stacking devices with a common gate behaves like a longer L and gains nothing, and
no node above VSTO exists in the dark to reverse-bias the gate or the well.

## Status

Not fixed. The figure is printed at every corner and fast_hot stays open. At 10 nA the 47 uF
storage loses 0.2 mV/s at 70 C. Meeting 1 nA needs one of: an off level above VSTO (a small pump
run from the storage), a lower low-voltage floor than 25 uA at slow_cold, or a limit on the
reverse row at 70 C.

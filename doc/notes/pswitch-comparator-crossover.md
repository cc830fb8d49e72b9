# pswitch: comparator resting mid-rail at fast_hot

## What failed

In the first cut the 20 mV case gave 0.016 uA at fast_hot instead of about 25 uA, and VDD drew
0.67 uA. The comparator output B sat at 0.2 V, the thin-oxide inverter after it drew 230 nA of
crossover current, and EN settled half on.

## Cause

The input pair (W/L = 2) was biased at 0.3 nA, which at ff and 70 C is barely above its own
V_GS = 0 leakage, so the pair had almost no gain. A slow node that rests mid-rail also costs
crossover current in any LV inverter at 70 C.

## Fix

The input pair is now long (2/8 and 2.8/8 um), so 0.3 nA needs about 0.15 V of V_SG at every
corner, and the ratio of 1.4 sets a threshold near +7 mV. The first inverter on B uses thick-oxide
devices, which pass picoamperes when B rests between the rails. The comparator sinks are stacks
of long HV NMOS (45 um2 each) to keep the threshold spread near 1 mV.

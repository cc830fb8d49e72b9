# pswitch: SW2 limit with the real bias

## What failed

With ISW taken from the bias block in place of an ideal 10 nA, the reference reads 6.9 nA at
slow_cold and 18.6 nA at fast_hot, and SW2's limit followed it. At fast_hot with V_OC 1.3 V and
the storage at 0.3 V (0.61 V across SW2) it carried 295 uA against the 200 uA of sw2_sat, and at
slow_cold with 20 mV across it carried 24.3 uA against the 25 uA of sw2_low.

## Cause

The limit is a mirror of ISW, and the bias spreads by 2.7 to 1 over the corners (rhigh's corner
and tempco and V_T). Channel-length modulation between 0.3 and 0.61 V across adds another 13%, so
the saturation current spread 3.1 to 1 against the 4 to 1 of the row's window. The 20 mV case was
held up by the mirror as well. In triode SW2 still had its gate where the reference stack put it
(about 0.09 V at slow_cold), so it ran at a quarter of its limit.

## Fix

The mirror gain is set so that the saturation currents sit at the geometric middle of the window
(SW2 narrowed from 80 to 60 um and the gate sink from 1.28 to 1.0 times ISW). A second
device on the reverse comparator's diode, five times its width and fed from VSTO, drives C high
while VCELL is less than about 40 to 55 mV above VSTO, and C then pulls SW2's gate to VSS. In that range SW2 is in triode
and stays under the limit even fully on (150 uA at 50 mV, fast_hot), and the 20 mV case gets the
full V_SG of the cell.

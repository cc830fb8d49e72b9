# pswitch: SW2 short of 25 uA at 20 mV

## What failed

With SW2 at 48/0.5 um the 20 mV case gave 21.3 uA at slow_cold (25 uA needed).

## Cause

At 0 C on the ss models a V_SG of 0.62 V leaves SW2 in moderate inversion, where 18 mV of drain
voltage gives only about a fifth of the saturation current. The mirror also holds the gate 50 to
70 mV above VSS there, because the sink needs some drain voltage.

## Fix

SW2 is 80/0.5 um and the sink is scaled down so that the saturation current stays near 125 to
145 uA; the 20 mV case now reads 28.6 uA at slow_cold. The cost is reverse leakage at fast_hot,
see pswitch-reverse-leakage.md.

SW2 is now 60/0.5 um with its gate taken to VSS near the storage, see pswitch-bias-spread.md.

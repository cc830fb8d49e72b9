# pswitch: reverse current at fast_hot

## What failed

With the storage at 0.6 V and the cell at 0.3 or 0.55 V, the current out of the storage is 0.01
to 0.7 nA at tt and slow_cold but 7.8 to 8.5 nA at fast_hot, against the 1 nA of sw2_reverse.
Almost all of it is the channel leakage of SW2, whose gate and n-well already sit at VSTO in that
state. At 8.5 nA the 47 uF storage loses about 0.18 mV/s at 70 C.

## Cause

SW2 is sized by the 20 mV case at slow_cold: 25 uA with 20 mV across and V_SG of only 0.62 V at
0 C on the ss models. The same LV PMOS with V_GS = 0 leaks, at ff and 70 C, about 0.12 nA per um
of width, roughly 1/4600 of the triode current that it gives per um at slow_cold. We need
1/25000. The ratio barely moves with L (0.25 to 2 um were tried), and in the dark no node sits
above VSTO, so neither the gate nor the well can be taken above the source.

## Attempts

Each was simulated at fast_hot with the cell at 0.3 V and the storage at 0.6 V.

| Attempt | Reverse current |
|---|---|
| 1. SW1's gate driven from the well, so that in reverse G1 goes to VSTO and SW1 and SW2 (80 um) are off in series | 10.0 nA, against 10.2 nA before; the inner node X settles at 0.50 V, so SW2 still has 100 mV across it and SW1 (200/0.13 um, about 170 nA at V_GS = 0 alone) barely limits |
| 2. The same stack with SW1 at 150 to 300 um and L of 0.25, 0.5 and 1 um, SW2 at 56 um (op runs of the two devices alone) | 5.2 to 7.0 nA; SW2 alone at 56 um leaks 7.0 nA, so the stack gains at most 25% |
| 3. SW2 narrowed to 60 um, made possible by taking its gate to VSS near the storage (pswitch-bias-spread.md), with attempt 1 kept | 7.8 nA (cell 0.55 V) and 8.5 nA (cell 0.3 V), the figure of the committed circuit |

Forward body bias of SW2 while it conducts was also checked as a way to narrow it further. 0.3 V
of it raises the 20 mV current at slow_cold by only 35%.

## Status

Not met, and listed in signoff/pending with the best figure of 7.8 to 8.5 nA at fast_hot. The
remaining options change the architecture: an off level above VSTO (a small pump run from the
storage), or a blocking device with a higher threshold and a gate drive above the cell, which the
kit has only as thick-oxide devices that barely conduct at a V_SG of 0.62 V.

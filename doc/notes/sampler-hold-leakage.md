# Sampler: hold leakage of the long devices

S1's inner device and S2's tie are the two channels that join the held net to T985 during the
hold. Their gates can go no higher than VDD, and at the bottom of an undershoot VDD sits about
15 mV under VH while VH - T985 is 0.022 V_OC. At fast_hot, 70 C, a 0.3/2 um HV PMOS in that
state leaks 0.28 pA, so the two devices alone would have used four times the hold budget.

The leakage falls with length once the device is a few microns long. An operating point of one
device at that bias (ff, 70 C, W = 0.3 um) gave:

| L (um) | 2 | 4 | 8 | 16 | 32 |
|---|---|---|---|---|---|
| leakage (fA) | 281 | 115 | 52 | 25 | 12 |

Both devices are now 32 um long. S1 still tracks T985 in P1: at slow_cold, V_OC 0.9 V, VH ends
the clock within 0.001% of the tap (track_err_pct in the sampler bench).

The PMOS wells first sat on T985. That put 29 mV of forward bias on S2's junctions at the
undershoot point, and sampler_leak read 72 fA at fast_hot, V_OC 1.3 V, two thirds of it from
S2's junctions. With the wells on VDD the junctions see at most about 20 mV either way and the
figure fell to 44 fA (66 to 68 fA after S2 was widened to 10 um).

# Sampler: share time at slow_cold

With S2 at 5/0.5 um the share took 1.19 ms to settle within 0.1% at slow_cold, V_OC 0.9 V,
against 1 ms allowed. S2's gate is at VSS, so its V_SG is only VH (0.62 V), close to the HV PMOS
threshold at 0 C, and its well on VDD adds about 0.28 V of back bias while VDD is still at V_OC.

Both S2 devices are now 10/0.5 um, and the share settles in 0.59 ms at that corner. The wider
devices add junction area on the held net, which shows up in hold_leakage at fast_hot (66 to
68 fA against 44 fA), still well inside 150 fA.

# Switch reference falling with the supply

With the NB mirror in HV NMOS at L = 1.5 um, the switch reference into a PMOS diode load fell to
90% of its final value at VDD = 0.5 V at fast_hot. Drain-induced barrier lowering changed the
output current by about 10% between 0.2 V and 1.3 V of drain voltage, and the same effect on
the partner device moved the core current by 4%.

Longer devices fix it (2.6% at L = 4 um). We settled on L = 2 um as the compromise with the gate
area on NB (see the fast-ramp note); the reference at 0.5 V is now 92 to 94% of its value at
the corner's supply into the same load, and the bench holds ISW at 0.2 V while it measures start-up.

# Sampler: simulation traps on the held node

The held node is 40 pF with femtoamperes of leakage, and six things went wrong while its
benches were brought up. Each is handled in the benches as described.

| Symptom | Cause | What the bench does |
|---|---|---|
| The zero-volt source on VH read 3 to 22 fA at tt, changing with gmin and tolerances | The MIM model's 55 mohm series resistors and S2's on-resistance sit inside the held net at 0.6 to 0.9 V, so rounding in the solve shows up as tens of femtoamperes | sampler_leak puts node 0 on the held node (VSS at -vmref). The reading then moves by less than 1e-4 fA with gmin and matches the sum of the device currents (checked by hand at fast_hot) |
| One point of sampler_leak read -40 fA at tt, 0.9 V | The operating point settled with S2's driver chain in the wrong state | `.nodeset` puts the drivers and middle nodes in the hold state |
| VH drifted by millivolts through the hold at reltol 1e-4 (tt, 1.3 V) | The Newton error left on the floating node at each step | reltol 1e-5 in the deck; 1e-6 gives the same figures |
| In some runs (tt, 0.9 V, and one mismatch sample) about 9 pA left VH whatever the tolerances or the integration method, and vmref_err_pct read -0.91% instead of -0.26% | The default sparse solver: the same deck with KLU keeps the charge, and no device current accounts for the loss | `.option klu` in the deck |
| Some runs stopped with a time step too small on the cell node as the first bench inverter switched | The inverter input was a bare gate on a 10 kohm node | A 10 fF wire load (the kit's cparasitic) on each driver input |
| One of 60 mismatch runs (tt, V_OC 1.3 V, sample 23) stopped with a time step too small on the cell node as P2 rose | The default tolerances of 1 pA and 10 fC, on nodes that carry nanoamperes | abstol 1e-14 and chgtol 1e-18 in the deck, as in the other block benches. The same sample also ran through with the step limited to 2 us, or with 1 ohm and 100 pF between the cell and VDD |

The sparse-solver loss can hit any long transient with the MIM array on a floating node, the
system and startup benches included.

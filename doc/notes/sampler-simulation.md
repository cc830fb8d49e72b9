# Sampler: simulation traps on the held node

The held node is 40 pF with femtoamperes of leakage, and four things went wrong while its
benches were brought up. Each is handled in the benches as described.

| Symptom | Cause | What the bench does |
|---|---|---|
| The zero-volt source on VH read 3 to 22 fA at tt, changing with gmin and tolerances | The MIM model's 55 mohm series resistors and S2's on-resistance sit inside the held net at 0.6 to 0.9 V, so rounding in the solve shows up as tens of femtoamperes | sampler_leak puts node 0 on the held node (VSS at -vmref). The reading then moves by less than 1e-4 fA with gmin and matches the sum of the device currents (checked by hand at fast_hot) |
| One point of sampler_leak read -40 fA at tt, 0.9 V | The operating point settled with S2's driver chain in the wrong state | `.nodeset` puts the drivers and middle nodes in the hold state |
| VH drifted by several millivolts through the hold in the transient bench | At reltol 1e-4 each Newton solve leaves an error on the floating node, and the run could stop at a P1 or P2 edge with a time step too small on the cell node | reltol 1e-5 in the deck; 1e-6 gives the same figures |
| In some runs (tt, 0.9 V) about 9 pA left VH whatever the tolerances or integration method | It appeared only with an OSDI gate connected straight to the node of the MIM units; no device current accounts for it | Each comparator gate hangs from a zero-volt source; the held value then agrees with the other checks |

The last one will also affect the system bench, where the comparators sit straight on VH.

# Sampler layout: first DRC run

The first GDS from layout/sampler.py passed LVS but failed the kit's DRC deck on two counts.

Nine gate contacts failed M1.d (Metal1 area of at least 0.09 um2). The kit's via_stack from
GatPoly to Metal2 draws a Metal1 pad of 0.29 by 0.21 um, 0.061 um2, which is enough where the
pad joins a longer wire but not on a gate contact that goes straight up to Metal2. Each gate
contact now gets a Metal1 pad of 0.45 by 0.21 um.

Vias on the driver cells' inputs were off the 5 nm grid, which also left one Metal2 sliver under
0.2 um (M2.a). The inverter's A pin was taken at its centre, 0.4675 um into the cell, and that
offset went straight into the via position. Every coordinate that the script draws is now
snapped to 5 nm, and the pin points are on the grid.

After both fixes the deck finds nothing, LVS matches and the extraction runs.

# Sampler layout

The sampler (spice/sampler.spice) is drawn by layout/sampler.py, a klayout.db script that places
the kit's PCells one at a time and the kit's standard cells from their GDS. `make layout` writes
build/layout/sampler.gds, and `make layout-png` also renders doc/sampler_layout.png from it.

![sampler layout](sampler_layout.png)

## Capacitor array

The ten cap_cmim units of 4 pF (51.64 um square) sit on a 62 um pitch in a 7 by 5 grid. The
outer ring is all dummies, and the 5 by 3 core holds the seven VH units (A), the three share
units (B) and five more dummies (D):

```
D D D D D D D
D A B D D A D
D A D A A B D
D D B A A D D
D D D D D D D
```

Both A and B have their centroid on the centre site, so a linear gradient of the MIM
capacitance in either direction cancels in the 7:3 ratio. Without dummies inside the core both
centroids would have to sit on the core's centre, and along an even side three half-integer
offsets never sum to zero, so the core is 5 by 3 and carries five inner dummies. Of the
arrangements that cancel the linear terms, this one (with its mirror images) has the smallest
difference in the second moments of A and B.

Every bottom plate is on Metal5, and Metal5 bridges between neighbours make one VSS mesh. The
top plates of the dummies go down to that mesh through TopVia1 in the channel on their right.
VH runs on TopMetal1: each A unit has a stub into one of the two channels between the core rows,
and both channel tracks meet a trunk on the right. plate3 runs on TopMetal2, from a via in the
channel right of each B unit, then over the VH tracks to its own trunk. Next to the dummies a
plate3 strap would add VSS capacitance to plate3 alone, which pulls V_M,ref low. Over VH it only
couples the two plates, and that coupling moves no charge at the share: the charge that P1 leaves
on it is equal and opposite on the two plates.

The 1 pF tap capacitor on T985 sits below the array's right corner, with its bottom plate on the
same mesh.

## Switches and drivers

Right of the array every net has a vertical Metal3 bus, and every device terminal and cell pin
reaches its bus by a Metal2 stub at its own height, so no two wires on one layer cross. Past the
buses one column holds, from the bottom:

| Group | Contents | Well and ring |
|---|---|---|
| drivers | sg13g2_nand2_1 and sg13g2_inv_1 cells, turned by 90 degrees so each pin has its own height | the cells' own taps |
| S3 | xs3_outer, xs3_inner (sg13_hv_nmos) | ptap ring on VSS |
| PMOS | the ties of S1, S2 and S3, S1, S2 (sg13_hv_pmos) | one NWell with an ntap ring on VDD |

There is no substrate ring round the MIM array, because the Metal5 bottom plates already shield
the top plates from the substrate.

## Ports

Ports are labelled on the Metal3 buses in the top cell.

| Port | Net |
|---|---|
| VDD | supply, PMOS wells |
| T985 | string tap, S1 input and every middle-node tie |
| P1, P2 | sample and share phases from the sequencer |
| VH | held node, the seven-unit plate |
| VSS | ground, bottom plates, dummies |

## Results

signoff/sampler.toml holds the drawn sampler to vmref_accuracy with the real-load sampler bench
(benches/sampler_load.py), which puts the extracted sampler on the bench cell beside the other
blocks' schematics and the synthesised sequencer's cells. `signoff run signoff/sampler.toml` on
commit c87bafb gave zero DRC errors, an LVS match, a capacitance-only extraction and SIGNOFF
PASS, and the layout fault (tests/cases/sampler_tie_on_vh.patch, S1's tie drawn onto VH) fails
LVS. signoff/magvoc.toml simulates the extracted sampler in every bench, the whole circuit
included.

| Row | Limit | Extracted layout | Where | Run |
|---|---|---|---|---|
| vmref_accuracy | within 1% | -0.034 to -0.932 % | worst at fast_hot, V_OC 1.3 V | `signoff run signoff/sampler.toml`, commit c87bafb, 58-cell sequencer |
| vmref_accuracy | within 1% | -0.033 to -0.816 % | worst at fast_hot, V_OC 1.3 V | CI run of commit 0a99215, signoff/magvoc.toml, 42-cell sequencer |
| vmref_mismatch | within 1% | -0.392 % at worst | tt, V_OC 1.3 V | CI run of commit 0a99215, 57 of 60 samples read |
| hold_leakage | 150 fA or less | 68.2 fA | worst at fast_hot, V_OC 1.3 V | CI run of commit 4c3d5f3 |

hold_leakage is a DC figure, so the extracted capacitances leave it where the schematic had it.

The extraction puts about 170 fF on VH and 100 fF on plate3, against the 40 and 20 fF that the
schematic used to carry as wire loads. An isolated unit extracts about 11.5 fF from its top
plate to its bottom plate and the substrate, so the routing adds about 90 fF to VH and 67 fF to
plate3, more than plate3's 3/10 share. V_M,ref therefore comes out lower than on the schematic
with its wire loads: -0.692 % against -0.640 % at fast_hot, V_OC 1.3 V, and -0.326 % against
-0.276 % at slow_cold, V_OC 0.9 V. As first drawn, with the plate3 straps next to the dummies,
plate3 carried 125 fF and the worst figure was -0.754 %.

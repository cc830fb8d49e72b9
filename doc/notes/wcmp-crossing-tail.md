# CMP_L tail under 100 mV at ss, 0 C with best-case resistors

The crossings run of commit a7757d3 (doc/crossings.md) gave a CMP_L tail of 96.3 mV at VH 0.60 V
at slow_cold_bcs (ss, 0 C, bcs passives), against wcmp_tail's 100 mV. The signed-off slow_cold
corner had 108.2 mV.

The tail is measured as VDD falls through VH with CMP_L boosted, and it sits one V_GS of the
input pair under VH. The boost added ten PB units to the two NB units of the tail, so the pair
carried twelve units. Best-case resistors raise the bias unit by about 60% over slow_cold, and
at 0 C the pair's V_GS grows by about U_T for every factor of e in current, which took the last
12 mV.

A wider input pair would have bought the same headroom, but its gates sit on the held node, and
the sampler bench models those gates at their present size. We halved the boost instead. The
boost diode is now 0.6 um wide (was 0.3 um), so the 3 um tail device copies five PB units and
the second-stage sink's switched part drops in the same ratio, which keeps that stage at a
quarter of the load current. Everything unboosted, CMP_H included, is unchanged.

Figures from the wcmp bench on the schematic, VH 0.60 V (the lower of the two held levels):

| Corner | Tail before (mV) | Tail after (mV) | CMP_L delay before (us) | after (us) | Current before (nA) | after (nA) |
|---|---|---|---|---|---|---|
| tt | 182.9 | 199.2 | 4.8 | 10.0 | 14.7 | 12.7 |
| slow_cold | 108.2 | 128.6 | 7.7 | 17.5 | 10.2 | 8.3 |
| fast_hot | 302.6 | 283.7 | -0.2 | 1.7 | 33.3 | 30.7 |
| slow_cold_bcs | 96.3 | 116.5 | 4.1 | 11.3 | 16.7 | 13.6 |

The current is icmp_na, both comparators with the boost on a tenth of the time. At fast_hot the
old circuit had already cleared Q when VDD crossed VH, so its tail there was read unboosted. The
boosted supply current of both comparators fell from 53.8 to 33.4 nA at tt. We also checked that
CLRQ does not fall back after it rises (the fault of the boost-release note) at the five corners
above and fast_hot_wcs.

In the whole circuit CMP_L now clears Q 2 to 10 us later. With SW2's 50 to 200 uA on the 1 uF
cell node, we estimate that the cell falls 0.1 to 2 mV further under VH before SW2 opens, which
should move the mean cell voltage and tracking_floor by 0.2% of V_OC or less. The whole circuit
has not been run with this change.

The "before" figures come from the same bench on commit a7757d3's circuits, run with the kit's
corner models. The "after" figures come from `signoff sim signoff/magvoc.toml wcmp --corner
tt,slow_cold,fast_hot` on commits 0f07b9b and a3fa457 (the same figures) and from `make
crossings` on commit a3fa457.

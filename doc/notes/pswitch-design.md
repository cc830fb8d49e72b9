# pswitch: how the power switches work

SW1 (200/0.13 um) connects the cell to an inner node X and opens while MC is high. Its gate is
driven by two small inverters, the last one powered from the well. SW2 (60/0.5 um) connects X to
the storage. Its gate is the gate of a diode-connected stack of seven 0.5/9 um devices from X, so
SW2 copies the current pulled out of that gate node about 8000 times (the long stack carries
more current per square than SW2, so the ratio is below the 15000 of the geometry). While EN is
high a thick-oxide mirror sinks the ISW reference from the gate, one to one, which sets SW2 near
57 to 180 uA in saturation over the corners. While EN is low a PMOS holds the gate at the well
and the sink is switched off. Because the reference diode sits on X, the drop across SW1 does not
change the limit.

The reverse comparator is a common-gate pair: a diode from VCELL and a 1.4 times wider device
from VSTO share one gate, each loaded by a long HV NMOS sink of about 0.3 nA. Its output B is high
(reverse) until VCELL exceeds VSTO by about 7 mV, and EN = ON and not reverse. The same decision
selects the n-well of SW1, SW2 and the mirror: VCELL when forward, VSTO otherwise, through level
drivers powered from the well, so a dark cell leaves the well and both gates at VSTO.

A third device on the same diode, five times its width and fed from VSTO, makes the low-drop
output C. C is high while VCELL is less than 40 to 55 mV above VSTO, and with EN it pulls SW2's
gate to VSS. In that range SW2 is in triode and stays under its limit even fully on, and the 20 mV
case of V_OC 0.9 V with the storage at 0.6 V gets the whole V_SG of the cell instead of the
mirror's.

## Currents

| Branch | Current | When |
|---|---|---|
| ISW diode | 6.9 to 18.6 nA (the bias block's sink) | always |
| comparators and their bias | about 2 nA | always |
| gate sink and its diode | 2 x ISW | while EN is high |

## Results

Schematic, ISW from the bias block, `signoff sim signoff/magvoc.toml pswitch --corner C`. The
sw2_sat pair is 0.3 V across at 0.7 V_OC of the corner and then V_OC 1.3 V with the storage at
0.3 V (0.61 V across). The sw2_low pair is V_OC 0.9 V with the storage at 0.6 V (30 mV across) and
then the 20 mV case.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| isw_na | 10.5 | 6.9 | 18.6 |
| sw2_sat_ua | 91.5, 99.3 | 57.0, 67.8 | 170.1, 179.6 |
| sw2_low_ua | 70.9, 46.4 | 54.0, 35.0 | 87.7, 57.7 |
| reverse_na, worst | 0.74 | 0.32 | 8.48 |
| ton_us | 16.3 | 27.4 | 9.0 |
| stop_margin_mv | 6.3 | 5.2 | 8.2 |
| isupply_na | 15.1 | 11.1 | 37.2 |

The saturation current moves by 80 uA between tt and fast_hot, more than a third of the 150 uA
window, because it follows the bias, which rises with temperature and with rhigh's bcs corner. The
mirror gain puts the two ends of that spread at equal ratios inside 50 to 200 uA.

# pswitch: how the power switches work

SW1 (200/0.13 um) connects the cell to an inner node X and opens while MC is high; its gate is
driven by two small inverters from VDD. SW2 (80/0.5 um) connects X to the storage. Its gate is
the gate of a diode-connected stack of seven 0.5/9 um devices from X, so SW2 copies the current
pulled out of that gate node about 11000 times (the long stack carries more current per square
than SW2, so the ratio is below the 20000 of the geometry). While EN is high a thick-oxide mirror sinks
12.8 nA (1.28 times the ISW reference) from the gate, which sets SW2 near 125 to 145 uA in
saturation. While EN is low a PMOS holds the gate at the well and the sink is switched off.
Because the reference diode sits on X, the drop across SW1 does not change the limit.

The reverse comparator is a common-gate pair: a diode from VCELL and a 1.4 times wider device
from VSTO share one gate, each loaded by a long HV NMOS sink of about 0.3 nA. Its output is high
(reverse) until VCELL exceeds VSTO by about 7 mV, and EN = ON and not reverse. The same decision
selects the n-well of SW1, SW2 and the mirror: VCELL when forward, VSTO otherwise, through level
drivers powered from the well, so a dark cell leaves the well and the gate at VSTO.

## Currents

| Branch | Current | When |
|---|---|---|
| ISW diode | 10 nA (the bias block's sink) | always |
| comparator and its bias | about 1.6 nA | always |
| gate sink and its diode | 2 x 12.8 nA | while EN is high |

## Results (schematic, ISW = 10 nA)

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| sw2_sat_ua | 146.7 | 128.4 | 139.2 |
| sw2_low_ua | 32.9 | 29.4 | 31.3 |
| reverse_na, worst | 0.49 | 0.23 | 10.2 |
| ton_us | 16.4 | 19.5 | 13.4 |
| toff_us | 1.5 | 1.7 | 1.5 |
| isupply_na | 14.9 | 13.8 | 23.9 |
| stop_margin_mv | 7.1 | 6.2 | 9.4 |

The bias spread of 2:1 each way moves the saturation current to 63 to 69 uA at 5 nA and to 181
to 308 uA at 20 nA, so the 50 to 200 uA window holds only if ISW stays within about 1.4:1.
Twelve mismatch samples at tt spread the saturation current over 137 to 163 uA and the stop
margin over 5.1 to 8.6 mV.

# Bias late on the 10 us supply ramp

On the fast ramp the first start-up reached 90% of the switch reference current only at
VDD = 0.75 V at tt. The NB mirror used HV
NMOS devices at L = 4 um, about 20 pF of gate on NB, and the injector was an LV NMOS source
follower from VDD into NB. A follower gives little current once NB approaches its gate, so NB
charged late, and its gate X followed VDD through the start-up capacitor, so the injector
overshot to 1.1 uA before it let go.

We moved the NB mirror to L = 2 um at the same W/L (a quarter of the gate area) and replaced the
follower with an LV PMOS injector whose gate XB is held at VSS by a capacitor until the sensor
on NB pulls X down. The PMOS has the full VDD as gate drive from the first few hundred
millivolts. The ready voltage on the fast ramp is now 0.41 V at tt, 0.49 V at slow_cold and
0.31 V at fast_hot.

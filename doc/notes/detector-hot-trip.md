# Detector rising trip high at fast_hot

The first cut tripped at 0.650 V at fast_hot against 0.600 V at tt and slow_cold. Its load
mirror was LV NMOS W/L 1/20 um, and at 70 C on the ff corner these long devices conduct their
signal current at about 40 mV of gate voltage. The diode and the mirror output then sat below
4 V_T of drain voltage, the first stage had a gain of about one, and the second stage only
switched once the tap was 8 mV past VREF.

We raised the current density of the load and of the matched second-stage device to W/L 0.5/40 um.
The diode now sits at about 65 mV at fast_hot, the gain is back, and the rising trip is 0.603 V.
The long device keeps its mismatch near 0.9 mV while its leakage at zero gate voltage stays
well under the signal current.

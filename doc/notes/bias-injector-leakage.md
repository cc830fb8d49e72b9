# Start-up injector leaking into NB at fast_hot

Sizing the PMOS injector for slow_cold (W/L 8/0.5 um) raised the switch reference at fast_hot
from 21 nA to 24.6 nA. At 70 C on the ff corner an LV PMOS leaks about 70 pA per square with its
gate at its source, and all of it went into NB, where the reference counts it as signal.

The injector is now two devices in series, and once the bias runs an NMOS on XB pulls their
middle node to VSS. The device next to NB is then reverse biased and NB sees no leakage (ISW is
18.7 nA at fast_hot). The upper device still leaks to VSS, so the bias draws about 3.5 nA more
at fast_hot; at tt this is under 0.1 nA.

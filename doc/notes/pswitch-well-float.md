# pswitch: floating well with 20 mV across the switch

## What failed

With a cross-coupled pair selecting the n-well, the 20 mV case read 24.8 uA at slow_cold in a
transient but 21.6 uA at the operating point, and the well sat near 0.32 V instead of 0.62 V.

## Cause

With 20 mV between VCELL and VSTO neither device of the cross-coupled pair turns on, so the well
is held only by junction leakage and keeps whatever voltage it starts from. The low well
forward-biased SW2 and flattered its current.

## Fix

The well is now chosen by the reverse comparator. A thick-oxide inverter pair, powered from the
well itself, turns on a PMOS from VCELL while the comparator sees the cell above the storage and a
PMOS from VSTO otherwise. With no supply (a dark cell) both inverters rest low at the input, so
the well goes to VSTO.

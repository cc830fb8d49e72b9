# pswitch: mismatch of the SW2 limit

## What failed

Ten fixed-seed mismatch samples at tt spread the saturation current of SW2 from 116 to 173 uA
around 145 uA, and one sample let SW2 run below 0 mV of cell-to-storage voltage.

## Cause

The 1:1 HV NMOS mirror that sinks the gate current used 4/2 um devices, about 2.5 mV of sigma each
(A_VT near 7 mV um), which is 9% of current in weak inversion. The comparator sinks were 20 um2
and its threshold was only +4 mV.

## Fix

The gate mirror is 16/4 um per side and the comparator sinks are three 1.5/10 um devices in
series; the comparator ratio went from 1.25 to 1.4. Twelve samples at tt then gave 137 to 163 uA
and a stop margin of 5.1 to 8.6 mV.

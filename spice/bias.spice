* bias: self-biased weak-inversion current reference

.subckt bias VDD NB PB ISW VSS

* mirror pair, 4/4 um for output resistance and matching at about 2.7 nA a branch
xpa NB PB VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpb PB PB VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* unit diode and its four-fold partner. HV NMOS because long LV NMOS leak at fast_hot; L = 2 um
* is the compromise between the gate area on NB (fast ramp) and drain-voltage sensitivity
xna NB NB VSS VSS sg13_hv_nmos w=60u l=2u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u
xnb PB NB S VSS sg13_hv_nmos w=240u l=2u ng=16 as=50.1p ad=45.6p ps=276.68u pd=246.08u

* degeneration, seven 2 Mohm units (14 Mohm) for about 2.7 nA a branch at tt
xr1 S r1 VSS rhigh w=0.5u l=620u
xr2 r1 r2 VSS rhigh w=0.5u l=620u
xr3 r2 r3 VSS rhigh w=0.5u l=620u
xr4 r3 r4 VSS rhigh w=0.5u l=620u
xr5 r4 r5 VSS rhigh w=0.5u l=620u
xr6 r5 r6 VSS rhigh w=0.5u l=620u
xr7 r6 VSS VSS rhigh w=0.5u l=620u

* power switch reference, four times the unit for about 10 nA at tt
xisw ISW NB VSS VSS sg13_hv_nmos w=240u l=2u ng=16 as=50.1p ad=45.6p ps=276.68u pd=246.08u

* start-up: X is high while NB is low, and XB then drives the injector into NB
xcx VDD X cap_cmim w=4u l=4u
xpu X VDD VDD VDD sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmd X NB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsin XB X VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsip XB X VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* XB is held by 2.4 pF because the injector's gate capacitance lifts it with VDD on a fast
* ramp, and at ss, 0 C every 10 mV taken from the injector's gate drive delays the start.
xcxb XB VSS cap_cmim w=40u l=40u

* Once started, the middle node of the injector is pulled to VSS, so the device at NB is reverse
* biased and its leakage does not reach NB at fast_hot.
xms1 NM XB VDD VDD sg13_lv_pmos w=12u l=0.25u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xms2 NB XB NM VDD sg13_lv_pmos w=12u l=0.25u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmsk NM XB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends bias

* detector: supply monitor with hysteresis in the divider

.subckt detector VDD VREF VD NB PB VSS

* divider, 2 Mohm units: 25 above the tap, 5 below, 1 switched. 62 Mohm keeps it near 10 nA at
* 0.6 V, and identical units set the ratio by matching
xru1 VDD u1 VSS rhigh w=0.5u l=620u
xru2 u1 u2 VSS rhigh w=0.5u l=620u
xru3 u2 u3 VSS rhigh w=0.5u l=620u
xru4 u3 u4 VSS rhigh w=0.5u l=620u
xru5 u4 u5 VSS rhigh w=0.5u l=620u
xru6 u5 u6 VSS rhigh w=0.5u l=620u
xru7 u6 u7 VSS rhigh w=0.5u l=620u
xru8 u7 u8 VSS rhigh w=0.5u l=620u
xru9 u8 u9 VSS rhigh w=0.5u l=620u
xru10 u9 u10 VSS rhigh w=0.5u l=620u
xru11 u10 u11 VSS rhigh w=0.5u l=620u
xru12 u11 u12 VSS rhigh w=0.5u l=620u
xru13 u12 u13 VSS rhigh w=0.5u l=620u
xru14 u13 u14 VSS rhigh w=0.5u l=620u
xru15 u14 u15 VSS rhigh w=0.5u l=620u
xru16 u15 u16 VSS rhigh w=0.5u l=620u
xru17 u16 u17 VSS rhigh w=0.5u l=620u
xru18 u17 u18 VSS rhigh w=0.5u l=620u
xru19 u18 u19 VSS rhigh w=0.5u l=620u
xru20 u19 u20 VSS rhigh w=0.5u l=620u
xru21 u20 u21 VSS rhigh w=0.5u l=620u
xru22 u21 u22 VSS rhigh w=0.5u l=620u
xru23 u22 u23 VSS rhigh w=0.5u l=620u
xru24 u23 u24 VSS rhigh w=0.5u l=620u
xru25 u24 TAP VSS rhigh w=0.5u l=620u
xrl1 TAP l1 VSS rhigh w=0.5u l=620u
xrl2 l1 l2 VSS rhigh w=0.5u l=620u
xrl3 l2 l3 VSS rhigh w=0.5u l=620u
xrl4 l3 l4 VSS rhigh w=0.5u l=620u
xrl5 l4 BOT VSS rhigh w=0.5u l=620u
xrh BOT VSS VSS rhigh w=0.5u l=620u

* VDB high shorts the last unit, so the tap is VDD/6 while VD is low and VDD/5.17 once it is high
xsw BOT VDB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair and tail, PMOS for a common mode of 0.1 V; long devices for matching, because the
* divider multiplies the input offset by six
xtail T PB VDD VDD sg13_lv_pmos w=2.4u l=4u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xin1 OUT1 TAP T T sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin2 D2 VREF T T sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* load mirror, long so that its leakage stays under the signal current when hot
xld D2 D2 VSS VSS sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlo OUT1 D2 VSS VSS sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage, Y high when the tap is above VREF
xsrc Y PB VDD VDD sg13_lv_pmos w=1.2u l=4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xsnk Y OUT1 VSS VSS sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output buffer, minimum devices: Y swings rail to rail
xi1n VDB Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1p VDB Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi2n VD VDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p VD VDB VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* wire loads until the block is drawn. Without them the trip, where VD moves the tap, is a fold
* that a single time step cannot cross in some mismatch samples.
xwire_tap TAP VSS cparasitic c=10f
xwire_out1 OUT1 VSS cparasitic c=5f
xwire_y Y VSS cparasitic c=5f
xwire_vdb VDB VSS cparasitic c=5f
.ends detector

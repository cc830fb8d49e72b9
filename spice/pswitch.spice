* pswitch: SW1 and current-limited SW2 between the cell node and the storage

.subckt pswitch VDD VCELL VSTO MC ON ISW VSS

* well at VCELL while the comparator sees the cell above the storage, else at VSTO
xwf WELL GWC VCELL WELL sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwr WELL GWS VSTO WELL sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xw1p GWC FWD WELL WELL sg13_hv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xw1n GWC FWD VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xw2p GWS GWC WELL WELL sg13_hv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xw2n GWS GWC VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SW1 and its driver. The last stage runs from the well, and in reverse G1 is pulled to the
* well while its pull-down is cut, so a dark cell sees SW1 and SW2 off in series.
xsw1 X G1 VCELL WELL sg13_lv_pmos w=200u l=0.13u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
xd1p MCB MC VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1n MCB MC VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd2p G1 MCB WELL WELL sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2n G1 MCB D2S VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2f D2S FWD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2r G1 GWS WELL WELL sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SW2 and its mirror reference, both from the inner node X. SW2 is as narrow as the 20 mV case
* allows with its gate at VSS, because its width sets the reverse leakage at fast_hot.
xsw2 VSTO G X WELL sg13_lv_pmos w=60u l=0.5u ng=10 as=13.2p ad=11.4p ps=75.8u pd=63.2u
xr1 R1 G X WELL sg13_lv_pmos w=0.5u l=9u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr2 R2 G R1 WELL sg13_lv_pmos w=0.5u l=9u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr3 R3 G R2 WELL sg13_lv_pmos w=0.5u l=9u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr4 R4 G R3 WELL sg13_lv_pmos w=0.5u l=9u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr5 R5 G R4 WELL sg13_lv_pmos w=0.5u l=9u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr6 R6 G R5 WELL sg13_lv_pmos w=0.5u l=9u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr7 G G R6 WELL sg13_lv_pmos w=0.5u l=9u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SW2 gate: held at the well while EN is low, else sunk through the mirror
xpu G EN WELL WELL sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgs G EN S1 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgn S1 NG VSS VSS sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xgd NG NG VSS VSS sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xge PG ENB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp NG ISW PG VDD sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Near the storage SW2 is in triode and under its limit even fully on, so the gate goes to VSS
* there and the 20 mV case gets the whole V_SG.
xgl G LOW GL VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgle GL EN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference from the bias, and a tenth of it for the comparator
xisw ISW ISW VDD VDD sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcp NB ISW VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb NB NB VSS VSS sg13_hv_nmos w=1u l=2.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reverse comparator, B high unless VCELL is above VSTO by a few mV; each input device sits in
* the well of its own source so that the threshold does not move with WELL
xca A A VCELL VCELL sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb B A VSTO VSTO sg13_lv_pmos w=2.8u l=8u as=0.952p ad=0.952p ps=6.28u pd=6.28u
xna1 A NB NA1 VSS sg13_hv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xna2 NA1 NB NA2 VSS sg13_hv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xna3 NA2 NB VSS VSS sg13_hv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnb1 B NB NB1 VSS sg13_hv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnb2 NB1 NB NB2 VSS sg13_hv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnb3 NB2 NB VSS VSS sg13_hv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* low-drop comparator, C high while VCELL is less than 40 to 55 mV above VSTO, a threshold set
* by the width ratio of 5 against the diode
xcc C A VSTO VSTO sg13_lv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnc1 C NB NC1 VSS sg13_hv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnc2 NC1 NB NC2 VSS sg13_hv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnc3 NC2 NB VSS VSS sg13_hv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* LOW = C, thick-oxide first stage as for B
xlp LOWB C VDD VDD sg13_hv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xln LOWB C VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlip LOW LOWB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlin LOW LOWB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* EN = ON and forward; thick-oxide first stage, so B can rest mid-rail without crossover current
xfp FWD B VDD VDD sg13_hv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfn FWD B VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xep1 ENB ON VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xep2 ENB FWD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen1 ENB ON EN1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen2 EN1 FWD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xeip EN ENB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xein EN ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads
xcx X VSS cparasitic c=30f
xcg G VSS cparasitic c=10f
xcw WELL VSS cparasitic c=20f
.ends pswitch

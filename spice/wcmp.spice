* wcmp: weak-inversion comparator with a boosted mode

.subckt wcmp VDD INP INN OUT BOOST NB PB VSS

* input pair, thick oxide, W/L 300 so that V_GS at a few nA leaves 100 mV of tail at slow_cold
xinp A INP T VSS sg13_hv_nmos w=150u l=0.5u ng=10 as=33p ad=28.5p ps=184.4u pd=153.8u
xinn B INN T VSS sg13_hv_nmos w=150u l=0.5u ng=10 as=33p ad=28.5p ps=184.4u pd=153.8u

* load mirror, diode on the INN side, 4/4 um for matching at nA
xldb B B VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlda A B VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail, twice the bias unit, same L as the bias diode so that the ratio holds
xtail T NB VSS VSS sg13_hv_nmos w=120u l=2u ng=8 as=27.3p ad=22.8p ps=153.64u pd=123.04u

* boost: a PB copy into a local diode while BOOST is high, five times that into the tail. More
* boost takes the tail under 100 mV at ss, 0 C with best-case resistors.
xbin BOOSTB BOOST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbip BOOSTB BOOST VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbsrc BS PB VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbsw NBB BOOSTB BS VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbclr NBB BOOSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbd NBB NBB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbt T NBB VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* second stage, a quarter of the load current in both modes so that it stays balanced. While
* OUT is high the switched part is off, which holds the decision when Q drops the boost.
xsrc Y A VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsnk Y NB VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsnks Y Z YS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsnkh YS NB VSS VSS sg13_hv_nmos w=11u l=2u as=3.74p ad=3.74p ps=22.68u pd=22.68u
xsnkb YS NBB VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* output buffer, minimum devices: Y swings rail to rail, so they carry no standing current
xi1n Z Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1p Z Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi2n OUT Z VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p OUT Z VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends wcmp

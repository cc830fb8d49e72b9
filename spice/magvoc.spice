* magvoc top level
.include wstring.spice
.include bias.spice
.include detector.spice
.include wcmp.spice
.include latch.spice
.include sampler.spice
.include pswitch.spice

.subckt magvoc VCELL VDD VSTO VSS CLK VREF DIV8

* references and supervision
xstring VDD T985 T970 VSS wstring
xbias VDD NB PB ISW VSS bias
xdet VDD VREF VD NB PB VSS detector

* sample and hold
xsampler VDD T985 P1 P2 VH VSS sampler

* window
xcmph VDD T970 VH SETQ VSS NB PB VSS wcmp
* CMP_L is boosted only while SW2 conducts, not through the open-load clocks
xcmpl VDD VH VDD CLRQ ON NB PB VSS wcmp
xlatch VDD SETQ CLRQ Q VSS latch

* timing
xseq CLK DIV8 VD Q MC P1 P2 RUN ON VDD VSS sequencer

* power path
xpswitch VDD VCELL VSTO MC ON ISW VSS pswitch

* wire loads until the top level is drawn
xwire_t985 T985 VSS cparasitic c=20f
xwire_t970 T970 VSS cparasitic c=20f
xwire_nb NB VSS cparasitic c=20f
xwire_pb PB VSS cparasitic c=20f
xwire_isw ISW VSS cparasitic c=20f
xwire_vd VD VSS cparasitic c=10f
xwire_setq SETQ VSS cparasitic c=10f
xwire_clrq CLRQ VSS cparasitic c=10f
xwire_q Q VSS cparasitic c=10f
xwire_mc MC VSS cparasitic c=10f
xwire_on ON VSS cparasitic c=10f
xwire_p1 P1 VSS cparasitic c=10f
xwire_p2 P2 VSS cparasitic c=10f
xwire_run RUN VSS cparasitic c=5f
xwire_clk CLK VSS cparasitic c=10f
xwire_div8 DIV8 VSS cparasitic c=5f
xwire_vref VREF VSS cparasitic c=10f
.ends magvoc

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
xcmpl VDD VH VDD CLRQ Q NB PB VSS wcmp
xlatch VDD SETQ CLRQ Q VSS latch

* timing
xseq CLK DIV8 VD Q MC P1 P2 RUN ON VDD VSS sequencer

* power path
xpswitch VDD VCELL VSTO MC ON ISW VSS pswitch
.ends magvoc

* detector trip with the sequencer on the cell node, the smallest deck that stops at the trip
* Run from this folder with SPICE_USERINIT_DIR set to a signoff run's spice folder (for the
* models' OSDI files): ngspice -b trip_abort.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.1
.temp 27

.include ../pv_cell.spice
.include ../../spice/bias.spice
.include ../../spice/detector.spice
.include ../../build/rtl/sequencer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* cell from dark on 1 uF
xcell vcell 0 pv_cell voc={vdd} isc=10u ton=1m
ccell vcell 0 1u
vctl vcell vdd 0

* bias and detector
xbias vdd nb pb isw 0 bias
xdet vdd vref vd nb pb 0 detector
vref vrefsource 0 0.1
rref vrefsource vref 100k

* sequencer, clock through a kit inverter on the cell node
xseq clk div8 vd q mc p1 p2 run on vdd 0 sequencer
vphase phase 0 pulse(0 1 10m 1n 1n 10m 20m)
bclock clockin 0 v = v(vdd) * v(phase)
xclock clk clockin vdd 0 sg13g2_inv_1
xdiv8 div8 0 vdd 0 sg13g2_inv_1
vq q 0 0

* wire loads
xwire_nb nb 0 cparasitic c=20f
xwire_pb pb 0 cparasitic c=20f
xwire_isw isw 0 cparasitic c=20f
xwire_vd vd 0 cparasitic c=10f
xwire_vref vref 0 cparasitic c=10f
xwire_clk clk 0 cparasitic c=10f

.option method=trap reltol=1e-4 abstol=1e-14 chgtol=1e-18
.tran 100p 0.2 0 200u uic

.control
save vcell vd xdet.y clk mc p1 p2 @vctl[i]
run
.endc
.end

* sequencer alone on the cell node, the smallest deck that stops at a clock edge (150 ms)
* Run from this folder with SPICE_USERINIT_DIR set to a signoff run's spice folder (for the
* models' OSDI files): ngspice -b clock_edge_abort.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.1
.temp 27

.include ../pv_cell.spice
.include ../../build/rtl/sequencer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* cell from dark on 1 uF
xcell vcell 0 pv_cell voc={vdd} isc=10u ton=1m
ccell vcell 0 1u
vctl vcell vdd 0

* VD released at 62 ms through a kit inverter, in place of the detector
vrelease release 0 pwl(0 0 62m 0 62.000001m 1)
bvdin vdin 0 v = v(vdd) * (1 - v(release))
xvd vd vdin vdd 0 sg13g2_inv_1

* sequencer, clock through a kit inverter on the cell node
xseq clk div8 vd q mc p1 p2 run on vdd 0 sequencer
vphase phase 0 pulse(0 1 10m 1n 1n 10m 20m)
bclock clockin 0 v = v(vdd) * v(phase)
xclock clk clockin vdd 0 sg13g2_inv_1
xdiv8 div8 0 vdd 0 sg13g2_inv_1
xq q vdd vdd 0 sg13g2_inv_1

* wire loads
xwire_vd vd 0 cparasitic c=10f
xwire_clk clk 0 cparasitic c=10f

.option method=trap reltol=1e-4 abstol=1e-14 chgtol=1e-18
.tran 100p 0.2 0 200u uic

.control
save vcell vd clk mc p1 p2 @vctl[i]
run
.endc
.end

* magvoc in its application: cell, storage, clock, reference and test pin

.include pv_cell.spice
.include ../spice/magvoc.spice
.include ../build/rtl/sequencer.spice
.include sg13g2_stdcell.spice

* cell, dark until ton
xcell vcell 0 pv_cell voc={vdd} isc=10u ton=1m
ccell vcell 0 1u

* controller supply, tied to the cell through an ammeter
vctl vcell vdd 0

* storage held at vsto; the run starts from rest (uic), with only the storage charged
cstore vsto 0 47u
rstore vsto vstore 10
vstore vstore 0 {vsto}
.ic v(vsto)={vsto}

* 50 Hz clock from a source that runs on the cell node, through a kit inverter
* The edges at the flip-flops must stay near a nanosecond: a slow edge lets the
* kit flip-flops race through both latches.
vphase phase 0 pulse(0 1 10m 1n 1n 10m 20m)
bclock clockin 0 v = v(vdd) * v(phase)
xclock clk clockin vdd 0 sg13g2_inv_1

* reference, 100 mV behind 100 kohm
vref vrefsource 0 0.1
rref vrefsource vref 100k

* divide-by-8 held high by a kit inverter with its input at VSS
xdiv8 div8 0 vdd 0 sg13g2_inv_1

xdut vcell vdd vsto 0 clk vref div8 magvoc

* measurement nodes: V_OC and half the supply
bvoc voc 0 v = {vdd}
bhalf half 0 v = 0.5 * v(vdd)

* magvoc in its application with the light going off, and an ammeter in the storage lead
* Every time-dependent source is shifted by tshift, the start time of a restarted run.

.include pv_cell.spice

* cell, lit from 1 ms and dark again from tdark
xcell vcell 0 pv_cell voc={vdd} isc=10u ton={1m - tshift} toff={tdark - tshift}
ccell vcell 0 1u

* controller supply, tied to the cell through an ammeter
vctl vcell vdd 0

* storage held at vsto, its current into the controller read in vstorage
cstore vsto 0 47u
rstore vsto vstore 10
vstore vstore 0 {vsto}
vstorage vsto vstopin 0

* 50 Hz clock from a source that runs on the cell node, through a kit inverter
* The runner writes the phase source (node phase) as a PWL. The inverter is in the cells file.
bclock clockin 0 v = v(vdd) * v(phase)

* reference, 100 mV behind 100 kohm
vref vrefsource 0 0.1
rref vrefsource vref 100k

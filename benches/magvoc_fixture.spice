* magvoc in its application: cell, storage, clock, reference and test pin
* Every time-dependent source is shifted by tshift, the start time of a restarted run.

.include pv_cell.spice

* cell, dark until 1 ms
xcell vcell 0 pv_cell voc={vdd} isc=10u ton={1m - tshift}
ccell vcell 0 1u

* controller supply and the power switch's cell pin, each tied to the cell through an ammeter
vctl vcell vdd 0
vsw vcell vcell_switch 0

* storage held at vsto, with an ammeter at the controller's storage pin
vstore_pin vsto_pin vsto 0
cstore vsto 0 47u
rstore vsto vstore 10
vstore vstore 0 {vsto}

* 50 Hz clock from a source that runs on the cell node, through a kit inverter
* The runner writes the phase source (node phase) as a PWL with 1 ns edges and extra corners
* after each edge. The clock inverter is in magvoc_fixture_cells.spice.
bclock clockin 0 v = v(vdd) * v(phase)

* reference, 100 mV behind 100 kohm
vref vrefsource 0 0.1
rref vrefsource vref 100k

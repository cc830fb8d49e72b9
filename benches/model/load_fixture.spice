* model load: the controller on a supply of V_OC, then 0.7 V_OC, in its open-load state
* Every time-dependent source is shifted by tshift, the start time of a restarted run.

* supply through 1 kohm onto the cell's 1 uF, whole load through vload. The supply is a
* current set by the target level, because a voltage source on the 1 kohm leaves the first
* point from uic inconsistent, which PSP 103 turns into NaN at fast_hot.
vtarget target 0 pwl({-1e3 - tshift} {vdd} {6m - tshift} {vdd} {7m - tshift} {0.7 * vdd})
bsupply 0 cell i = (v(target) - v(cell)) / 1k
ccell cell 0 1u
vload cell vcell 0
vctl vcell vdd 0

* storage at the corner's level
cstore vsto 0 47u
rstore vsto vstore 10
vstore vstore 0 {vsto}

* reference, 100 mV behind 100 kohm
vref vrefsource 0 0.1
rref vrefsource vref 100k

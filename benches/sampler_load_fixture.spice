* sampler on the real controller: cell, storage, reference and the timed levels
* Every time-dependent source is shifted by tshift, the start time of a restarted run.

.include pv_cell.spice

.param clock = 20m
.param gap = 3u
.param edge = 1u
.param p1_rise = {4 * clock}
.param p1_fall = {5 * clock}
.param p2_fall = {p1_rise - gap - edge}
.param p2_rise = {p1_fall + gap}
.param mc_fall = {p2_rise + edge + 2u}

* cell, lit for the whole run
xcell cell 0 pv_cell voc={vdd} isc=10u ton=-0.5
ccell cell 0 1u

* whole load on the cell, and the controller supply alone
vload cell vcell 0
vctl vcell vdd 0

* storage at the bench's level
cstore vsto 0 47u
rstore vsto vstore 10
vstore vstore 0 {storage}

* reference, 100 mV behind 100 kohm
vref vrefsource 0 0.1
rref vrefsource vref 100k

* MC, P1 and P2 as the sequencer orders them around the sample: P2 falls before P1 rises in
* the fifth clock, P2 rises after P1 falls, then MC falls
vmc mc_level 0 pwl({-1 - tshift} {vdd} {mc_fall - tshift} {vdd} {mc_fall + edge - tshift} 0)
vp1 p1_level 0 pwl({-1 - tshift} 0 {p1_rise - tshift} 0 {p1_rise + edge - tshift} {vdd}
+ {p1_fall - tshift} {vdd} {p1_fall + edge - tshift} 0)
vp2 p2_level 0 pwl({-1 - tshift} {vdd} {p2_fall - tshift} {vdd} {p2_fall + edge - tshift} 0
+ {p2_rise - tshift} 0 {p2_rise + edge - tshift} {vdd})

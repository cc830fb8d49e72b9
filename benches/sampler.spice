* sampler: V_M,ref taken from a settling cell, and the time the share takes
.include ../spice/wstring.spice
.include ../spice/sampler.spice
.include pv_cell.spice

.param voc = {vdd}
.param vmref = {0.6895 * voc}
.param clock = 20m
.param gap = 3u
.param edge = 1u
.param p1_rise = {4 * clock}
.param p1_fall = {5 * clock}
.param p2_rise = {p1_fall + gap}
.param pull_start = {p2_rise + 2m}
.param measure_at = {pull_start + 15m}

* cell, starting at the bottom of an undershoot with the load path just opened
xcell cell 0 pv_cell voc={voc}
ccell cell 0 1u
.ic v(cell)={0.68 * voc}
vmeter cell VDD 0

* The rest of the controller is a 250 nA sink, its fast_hot worst, at every corner.
icontroller VDD 0 250n

xstring VDD T985 T970 0 wstring
xsampler VDD T985 P1 P2 VH 0 sampler
.ic v(VH)={vmref} v(xsampler.plate3)={vmref} v(xsampler.mid2)={vmref}

* input pairs of CMP_H (T970 against VH) and CMP_L (VH against VDD), 10 nA tails
xcmph_inn VDD VH tail_h 0 sg13_hv_nmos w=150u l=0.5u as=51p ad=51p ps=300.7u pd=300.7u
xcmph_inp VDD T970 tail_h 0 sg13_hv_nmos w=150u l=0.5u as=51p ad=51p ps=300.7u pd=300.7u
itail_h tail_h 0 10n
xcmpl_inp VDD VH tail_l 0 sg13_hv_nmos w=150u l=0.5u as=51p ad=51p ps=300.7u pd=300.7u
xcmpl_inn VDD VDD tail_l 0 sg13_hv_nmos w=150u l=0.5u as=51p ad=51p ps=300.7u pd=300.7u
itail_l tail_l 0 10n
.ic v(tail_h)={vmref - 0.4} v(tail_l)={vmref - 0.4}

* P1 in the fifth clock, P2 low around it, each through a kit inverter pair. The wire loads on
* the driver inputs also matter to the solver: with only a gate on a 10 kohm node, some runs
* stop with a time step too small as the first inverter switches.
vp1 p1_level 0 pwl(0 0 {p1_rise} 0 {p1_rise + edge} {voc} {p1_fall} {voc} {p1_fall + edge} 0)
rp1 p1_level p1_in 10k
xwire_p1 p1_in 0 cparasitic c=10f
xp1a p1_mid p1_in VDD 0 sg13g2_inv_1
xp1b P1 p1_mid VDD 0 sg13g2_inv_1
vp2 p2_level 0 pwl(0 {voc} {p1_rise - gap - edge} {voc} {p1_rise - gap} 0 {p2_rise} 0 {p2_rise + edge} {voc})
rp2 p2_level p2_in 10k
xwire_p2 p2_in 0 cparasitic c=10f
xp2a p2_mid p2_in VDD 0 sg13g2_inv_1
xp2b P2 p2_mid VDD 0 sg13g2_inv_1

* logic threshold for the timing measures
bhalf half 0 v = v(VDD) / 2

* Two ms after P2 a 2.5 kohm load pulls the cell back to about 0.7 V_OC, as SW2 would. The
* delay lets the share finish before the comparator inputs start to move with VDD. The cell
* gives about 8.8 uA to the load at 0.7 V_OC.
.param pull_to = {0.7 * voc - 2.5k * 8.8u}
bpull VDD 0 i = {max(v(VDD) - pull_to, 0) / 2.5k} * min(max((time - {pull_start}) / 10u, 0), 1)

.tran 10u {measure_at + 1m}
.csparam voc = {voc}
.csparam pull_start = {pull_start}
.csparam measure_at = {measure_at}

* The held node floats on 40 pF for the whole run. With the default sparse solver some runs
* (tt, 0.9 V, and a mismatch sample) lose about 9 pA from it whatever the tolerances or the
* integration method, several millivolts over a hold; KLU keeps the charge. At a reltol of 1e-4
* the error that each Newton solve leaves on the node also adds up to millivolts.
.option reltol=1e-5 klu

* Nanoampere currents on femtofarad nodes: with the default tolerances of 1 pA and 10 fC one
* mismatch sample stops with a time step too small as P2 rises.
.option abstol=1e-14 chgtol=1e-18

.control
run

* sample instant and share start at the sampler pins
meas tran sample_at when v(P1)=v(half) fall=1
meas tran share_at when v(P2)=v(half) rise=last
let before = sample_at - 10u
let load_from = sample_at - 2m
let load_to = sample_at - 0.1m
meas tran cell_at_sample find v(VDD) at=$&before
meas tran tap_at_sample find v(T985) at=$&before
meas tran vh_at_sample find v(VH) at=$&before
meas tran load_at_sample avg i(vmeter) from=$&load_from to=$&load_to
meas tran vh_shared find v(VH) at=$&pull_start
meas tran vh_held find v(VH) at=$&measure_at

* share settling against the shared value, and against the held value after the cell falls
let share_error = abs(v(VH) / vh_shared - 1)
meas tran shared_at when share_error=1e-3 fall=last
let hold_error = abs(v(VH) / vh_held - 1)
meas tran held_at when hold_error=1e-3 fall=last

* error of the held value and its parts: the cell below V_OC (its load and its settling), the
* tap ratio, S1's tracking and the share with its parasitics
let vmref_err_pct = 100 * (vh_held / (0.6895 * voc) - 1)
let share_settle_us = 1e6 * (shared_at - share_at)
let hold_settle_ms = 1e3 * (held_at - share_at)
let cell_sample_pct = 100 * (cell_at_sample / voc - 1)
let cell_loaded = voc / 8 * ln((1 - load_at_sample / 10u) * (exp(8) - 1) + 1)
let cell_load_pct = 100 * (cell_loaded / voc - 1)
let cell_settle_pct = 100 * (cell_at_sample / cell_loaded - 1)
let tap_err_pct = 100 * (tap_at_sample / (0.985 * cell_at_sample) - 1)
let track_err_pct = 100 * (vh_at_sample / tap_at_sample - 1)
let share_err_pct = 100 * (vh_held / (0.7 * vh_at_sample) - 1)
let load_na = 1e9 * load_at_sample
echo "vmref_err_pct = $&vmref_err_pct"
echo "share_settle_us = $&share_settle_us"
echo "hold_settle_ms = $&hold_settle_ms"
echo "cell_sample_pct = $&cell_sample_pct"
echo "cell_load_pct = $&cell_load_pct"
echo "cell_settle_pct = $&cell_settle_pct"
echo "tap_err_pct = $&tap_err_pct"
echo "track_err_pct = $&track_err_pct"
echo "share_err_pct = $&share_err_pct"
echo "controller_load_na = $&load_na"
.endc

.end

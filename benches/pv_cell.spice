* Indoor PV cell of the benches: photocurrent and diode, V_OC / (n V_T) = 8
*
* The diode is written with n V_T = voc / 8 and I_s = isc / (e^8 - 1), so the open-circuit
* voltage equals voc at every temperature and the maximum power point sits at 0.756 voc.
* light steps the photocurrent on at ton with a 1 ms edge, and off again at toff with a 1 ms
* edge; ton and toff may be negative, for a run restarted after the step. The source starts at
* -1000 s so that its time points still rise when a segment starts late in a run and shifts ton
* back by its start time. The default toff is later than any run.

.subckt pv_cell P N voc=1.1 isc=10u ton=0 trise=1m toff=1e6 tfall=1m
iph N P pwl(-1e3 0 {ton} 0 {ton + trise} {isc} {toff} {isc} {toff + tfall} 0)
bdiode P N i = {isc / (exp(8) - 1)} * (exp(min(8 * v(P, N) / {voc}, 40)) - 1)
.ends pv_cell

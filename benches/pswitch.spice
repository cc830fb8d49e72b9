* pswitch testbench: SW2 limit, low-voltage current, reverse blocking, timing and supply
.include ../spice/bias.spice
.include ../spice/pswitch.spice
.include pv_cell.spice

* case 0: 0.3 V across at 0.7 V_OC, 1: 20 mV across, 2 and 3: storage above the cell,
* 4: tracking with ON high a tenth of the time, 5: light off while SW2 conducts,
* 6: V_OC 1.3 V with the storage at 0.3 V, 7: V_OC 0.9 V with the storage at 0.6 V
.param case = 0
.param vcell_case = {case == 1 ? 0.62 : case == 2 ? 0.55 : case == 3 ? 0.3 : case == 5 ? vdd : case == 6 ? 0.91 : case == 7 ? 0.63 : 0.7 * vdd}
.param vsto_case = {case == 0 ? 0.7 * vdd - 0.3 : case == 4 ? vsto : case == 6 ? 0.3 : 0.6}
.param rcell_case = {case == 5 ? 1e12 : 1}
.param light = {case == 5 ? 10u : 0}
.param t_on = {case == 4 ? 100u : case == 5 ? 1m : 50u}
.param t_off = {case == 4 ? 350u : case == 5 ? 60m : 450u}
.param period = {case == 4 ? 2.5m : 100m}

* cell node, also the controller supply as in the top level
vcell vcs 0 {vcell_case}
rcell vcs vcell {rcell_case}
ccell vcell 0 1u
xcell vcell 0 pv_cell voc={vdd} ton=10 trise=1m
ilight 0 vcell pwl(0 {light} 1m {light} 1.001m 0)

* storage
vsto vss_sto 0 {vsto_case}
rsto vss_sto vsto 1

* MC held low and ON pulsed, through kit inverters on the cell supply
vmc mc_in 0 {vcell_case}
xmc mc mc_in vcell 0 sg13g2_inv_1
von on_in 0 pulse({vcell_case} 0 {t_on} 1u 1u {t_off - t_on} {period})
xon on on_in vcell 0 sg13g2_inv_1

* bias block on the cell supply, its other outputs loaded by their wires
vgnd gnd_sw 0 0
xbias vcell nb pb isw_bias 0 bias
visw isw isw_bias 0
xwire_nb nb 0 cparasitic c=20f
xwire_pb pb 0 cparasitic c=20f
xwire_isw isw 0 cparasitic c=20f

xdut vcell vcell vsto mc on isw gnd_sw pswitch

* Nanoampere currents on femtofarad nodes: with the default tolerances of 1 pA and 10 fC the
* tracking case stops with a time step too small as ON falls at fast_hot.
.option abstol=1e-14 chgtol=1e-18

.control
set num_threads=1
save i(vsto) i(vgnd) i(visw) v(vcell) v(xdut.en)

* saturation, turn-on and turn-off; both times are the charge lost or added against an ideal
* switch, in microseconds of the settled current
tran 0.2u 600u
meas tran i_sat find i(vsto) at=449u
meas tran q_on integ i(vsto) from=50u to=450u
meas tran q_off integ i(vsto) from=450u to=600u
let sat_ua = i_sat * 1e6
let ton_us = (400e-6 - q_on / i_sat) * 1e6
let toff_us = q_off / i_sat * 1e6
echo "sw2_sat_ua = $&sat_ua"
echo "ton_us = $&ton_us"
echo "toff_us = $&toff_us"

* bias current into the switch reference
meas tran i_ref avg i(visw) from=400u to=450u
let isw_na = i_ref * 1e9
echo "isw_na = $&isw_na"

* the operating points at both ends of the V_OC range
alterparam case = 6
reset
tran 0.2u 600u
meas tran i_sat find i(vsto) at=449u
let sat_ua = i_sat * 1e6
echo "sw2_sat_ua = $&sat_ua"
alterparam case = 7
reset
tran 0.2u 600u
meas tran i_low find i(vsto) at=449u
let low_ua = i_low * 1e6
echo "sw2_low_ua = $&low_ua"

* 20 mV across the switch
alterparam case = 1
reset
tran 0.2u 600u
meas tran i_low find i(vsto) at=449u
let low_ua = i_low * 1e6
echo "sw2_low_ua = $&low_ua"

* storage above the cell, with ON high and then low
alterparam case = 2
reset
tran 0.2u 600u
meas tran i_high find i(vsto) at=449u
meas tran i_low find i(vsto) at=599u
let rev_high = abs(i_high) * 1e9
let rev_low = abs(i_low) * 1e9
echo "reverse_na = $&rev_high"
echo "reverse_na = $&rev_low"
alterparam case = 3
reset
tran 0.2u 600u
meas tran i_high find i(vsto) at=449u
meas tran i_low find i(vsto) at=599u
let rev_high = abs(i_high) * 1e9
let rev_low = abs(i_low) * 1e9
echo "reverse_na = $&rev_high"
echo "reverse_na = $&rev_low"

* supply while tracking
alterparam case = 4
reset
tran 1u 5.1m
meas tran q_gnd integ i(vgnd) from=2.6m to=5.1m
meas tran q_ref integ i(visw) from=2.6m to=5.1m
let isupply_na = (q_gnd + q_ref) / 2.5e-3 * 1e9
echo "isupply_na = $&isupply_na"

* light off at V_OC with ON high: SW2 must stop before the cell falls below the storage,
* and the storage must not feed the dark cell afterwards
alterparam case = 5
reset
tran 2u 25m
meas tran v_stop find v(vcell) when v(xdut.en)=0.3 fall=1
meas tran i_after avg i(vsto) from=15m to=25m
let stop_mv = (v_stop - 0.6) * 1000
let rev_after = -i_after * 1e9
if rev_after < 0
  let rev_after = 0
end
echo "stop_margin_mv = $&stop_mv"
echo "reverse_na = $&rev_after"
.endc
.end

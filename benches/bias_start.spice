* bias_start: reference current against the supply on a fast and a slow ramp
.include spice/bias.spice
.include spice/detector.spice
.include spice/wcmp.spice

* The bias with the blocks that load NB and PB, ramped from 0 to the corner's supply in tramp
.subckt rampcase tramp=10u
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vdd 1
cdec vdd 0 100p
vbias vdd vddb 0
xbias vddb nb pb isw 0 bias

* switch reference held at its lowest compliance, so that the ammeter sees no charging current
vsw iswl 0 0.2
visw iswl isw 0

* bias loads
vref ref0 0 0.1
rref ref0 vref 100k
xdet vdd vref vd nb pb 0 detector
xcmph vdd vdd vdd seth 0 nb pb 0 wcmp
xcmpl vdd vdd vdd clrl 0 nb pb 0 wcmp
.ends rampcase

xfast rampcase tramp=10u
xslow rampcase tramp=100m

* Nanoampere currents on femtofarad nodes: with the default tolerances of 1 pA and 10 fC the
* step stalls where the outputs switch, or a latch flips within one long step.
.option abstol=1e-14 chgtol=1e-18
.tran 1u 130m 0 200u

.control
save v(xfast.vdd) i(v.xfast.visw) i(v.xfast.vbias) v(xslow.vdd) i(v.xslow.visw) i(v.xslow.vbias)
run

* fast ramp
meas tran isw_end find i(v.xfast.visw) at=129m
meas tran ib_end find i(v.xfast.vbias) at=129m
let isw_90 = 0.9 * isw_end
meas tran tready when i(v.xfast.visw)=$&isw_90 cross=1
meas tran ready_v find v(xfast.vdd) at=tready
let isw_na = 1e9 * isw_end
let ibias_na = 1e9 * ib_end
echo "ready_v = $&ready_v"
echo "isw_na = $&isw_na"
echo "ibias_na = $&ibias_na"

* slow ramp
meas tran isw_end find i(v.xslow.visw) at=129m
meas tran ib_end find i(v.xslow.vbias) at=129m
let isw_90 = 0.9 * isw_end
meas tran tready when i(v.xslow.visw)=$&isw_90 cross=1
meas tran ready_v find v(xslow.vdd) at=tready
let isw_na = 1e9 * isw_end
let ibias_na = 1e9 * ib_end
echo "ready_v = $&ready_v"
echo "isw_na = $&isw_na"
echo "ibias_na = $&ibias_na"
.endc
.end

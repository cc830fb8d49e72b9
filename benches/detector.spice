* detector: trips, hysteresis and glitches on a slow supply ramp
.include spice/bias.spice
.include spice/detector.spice

* supply, up at 4 V/s, held, then down to 0.3 V at 1 V/s
.param tup = {vdd / 4}
.param thold = {tup + 20m}
.param tdown = {thold + (vdd - 0.3)}
vsup sup 0 pwl(0 0 {tup} {vdd} {thold} {vdd} {tdown} 0.3 {tdown + 20m} 0.3)
rsup sup vdd 1
cdec vdd 0 100p
vib vdd vddb 0
vid vdd vddd 0

* reference, 100 mV through 100 kohm
vref ref0 0 0.1
rref ref0 vref 100k

xbias vddb nb pb isw 0 bias
xdet vddd vref vd nb pb 0 detector

* switch reference, sequencer inputs on VD
visw iswl isw 0
xiswl iswl iswl vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload1 vdl1 vd vdd 0 sg13g2_inv_1
xload2 vdl2 vd vdd 0 sg13g2_inv_1
xload3 vdl3 vd vdd 0 sg13g2_inv_1

* Nanoampere currents on femtofarad nodes: with the default tolerances of 1 pA and 10 fC the
* step stalls where the outputs switch, or a latch flips within one long step. Steps of up to
* 20 us still let one mismatch sample (tt, sample 1) meet the trip's fold in a single step.
.option abstol=1e-14 chgtol=1e-18
.tran 10u {tdown + 20m} 0 10u

.control
save v(vdd) v(vd) i(vib) i(vid)
run
let vdh = v(vd) - 0.5 * v(vdd)
meas tran t_rise when vdh=0 rise=1
meas tran t_fall when vdh=0 fall=1 td=$&t_rise
meas tran rise_v find v(vdd) at=t_rise
meas tran fall_v find v(vdd) at=t_fall
let hyst_mv = 1000 * (rise_v - fall_v)
meas tran vtop max v(vdd)
let tsettled = vtop / 4 + 19m
meas tran ib find i(vib) at=$&tsettled
meas tran id find i(vid) at=$&tsettled
let ibias_na = 1e9 * ib
let idet_na = 1e9 * id

* VD edges while VDD is between 0.1 V and 10 mV under the rising trip
let n = length(vdh)
let up = vdh[1,n-1] gt 0
let before = vdh[0,n-2] gt 0
let vnow = v(vdd)
let vnow = vnow[1,n-1]
let early = (vnow gt 0.1) and (vnow lt rise_v - 0.01)
let vd_glitches = mean((up and not(before)) and early) * (n - 1)

echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hyst_mv = $&hyst_mv"
echo "vd_glitches = $&vd_glitches"
echo "ibias_na = $&ibias_na"
echo "idet_na = $&idet_na"
.endc
.end

* model: the window comparators' trips on a ramp of the cell node, VH held at V_M,ref

* case 0 and 1: falling with CMP_L boosted, at the cell's rate and ten times slower;
* case 2 and 3: rising with the boost off, likewise
.param falling = {case < 2 ? 1 : 0}
.param rate = {case == 0 ? fall_rate : case == 1 ? fall_rate / 10 : case == 2 ? rise_rate : rise_rate / 10}
.param begin = {falling ? 0.705 * voc : 0.695 * voc}
.param finish = {falling ? 0.675 * voc : 0.725 * voc}
.param ramp = {abs(finish - begin) / rate}
.param vh = {0.6895 * voc}

vsupply vdd 0 pwl(0 0 0.1m {begin} 1m {begin} {1m + ramp} {finish})
vhold vh 0 {vh}
von on_in 0 pwl(0 0 0.1m {falling ? 0 : begin})
xon on on_in vdd 0 sg13g2_inv_1

xstring vdd t985 t970 0 wstring
xbias vdd nb pb isw 0 bias
xwire_isw isw 0 cparasitic c=20f
xcmph vdd t970 vh setq 0 nb pb 0 wcmp
xcmpl vdd vh vdd clrq on nb pb 0 wcmp
xlatch vdd setq clrq q 0 latch

.csparam stop = {1.5m + ramp}
.csparam falling_case = {falling}

.control
set num_threads=1
save v(vdd) v(t970) v(setq) v(clrq)
tran 1u $&stop
meas tran tap find v(t970) at=0.9m
meas tran top find v(vdd) at=0.9m
let tap970 = tap / top
echo "tap970 = $&tap970"
if falling_case > 0
  meas tran when_trip when v(clrq)=0.3 rise=1 td=1m
else
  meas tran when_trip when v(setq)=0.3 rise=1 td=1m
end
meas tran trip find v(vdd) at=when_trip
echo "trip_v = $&trip"
.endc

* wcmp: tail headroom and delays of the window comparators at the bottom of the range
.include spice/bias.spice
.include spice/wcmp.spice
.include spice/latch.spice

* One window at held level vh. The cell node settles above vh, rises at 10 mV/ms until CMP_H
* sets Q, then falls at 0.2 V/ms through vh with CMP_L boosted.
.subckt window vh=0.6
vsup sup 0 pwl(0 0 0.1m {vh + 5m} 2m {vh + 5m} 4.5m {vh + 30m} 5m {vh + 30m} 5.25m {vh - 20m} 5.5m {vh - 20m})
rsup sup vdd 10
cdec vdd 0 100p
vbias vdd vddb 0
vcmp vdd vddc 0
xbias vddb nb pb isw 0 bias
visw iswl isw 0
xiswl iswl iswl vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* held node, 40 pF behind the sampler's off switches
vhold hold 0 {vh}
rhold hold vh 1g
chold vh 0 40p

* string tap at 32/33 of the cell node, about 1.3 Mohm
xrt vdd t970 0 rhigh w=0.5u l=432u
xrb1 t970 s1 0 rhigh w=0.5u l=432u
xrb2 s1 s2 0 rhigh w=0.5u l=432u
xrb3 s2 s3 0 rhigh w=0.5u l=432u
xrb4 s3 s4 0 rhigh w=0.5u l=432u
xrb5 s4 s5 0 rhigh w=0.5u l=432u
xrb6 s5 s6 0 rhigh w=0.5u l=432u
xrb7 s6 s7 0 rhigh w=0.5u l=432u
xrb8 s7 s8 0 rhigh w=0.5u l=432u
xrb9 s8 s9 0 rhigh w=0.5u l=432u
xrb10 s9 s10 0 rhigh w=0.5u l=432u
xrb11 s10 s11 0 rhigh w=0.5u l=432u
xrb12 s11 s12 0 rhigh w=0.5u l=432u
xrb13 s12 s13 0 rhigh w=0.5u l=432u
xrb14 s13 s14 0 rhigh w=0.5u l=432u
xrb15 s14 s15 0 rhigh w=0.5u l=432u
xrb16 s15 s16 0 rhigh w=0.5u l=432u
xrb17 s16 s17 0 rhigh w=0.5u l=432u
xrb18 s17 s18 0 rhigh w=0.5u l=432u
xrb19 s18 s19 0 rhigh w=0.5u l=432u
xrb20 s19 s20 0 rhigh w=0.5u l=432u
xrb21 s20 s21 0 rhigh w=0.5u l=432u
xrb22 s21 s22 0 rhigh w=0.5u l=432u
xrb23 s22 s23 0 rhigh w=0.5u l=432u
xrb24 s23 s24 0 rhigh w=0.5u l=432u
xrb25 s24 s25 0 rhigh w=0.5u l=432u
xrb26 s25 s26 0 rhigh w=0.5u l=432u
xrb27 s26 s27 0 rhigh w=0.5u l=432u
xrb28 s27 s28 0 rhigh w=0.5u l=432u
xrb29 s28 s29 0 rhigh w=0.5u l=432u
xrb30 s29 s30 0 rhigh w=0.5u l=432u
xrb31 s30 s31 0 rhigh w=0.5u l=432u
xrb32 s31 0 0 rhigh w=0.5u l=432u

xcmph vddc t970 vh setq 0 nb pb 0 wcmp
xcmpl vddc vh vddc clrq q nb pb 0 wcmp
xlatch vdd setq clrq q 0 latch
xqload qload q vdd 0 sg13g2_inv_1
.ends window

xa window vh=0.60
xb window vh=0.62

* Nanoampere currents on femtofarad nodes: with the default tolerances of 1 pA and 10 fC the
* step stalls where the outputs switch, or a latch flips within one long step.
.option abstol=1e-14 chgtol=1e-18
.tran 1u 5.5m

.control
save v(xa.vdd) v(xa.vh) v(xa.t970) v(xa.setq) v(xa.clrq) v(xa.q) v(xa.xcmpl.t) i(v.xa.vcmp) i(v.xa.vbias)
save v(xb.vdd) v(xb.vh) v(xb.t970) v(xb.setq) v(xb.clrq) v(xb.q) v(xb.xcmpl.t) i(v.xb.vcmp) i(v.xb.vbias)
run

* held level 0.60 V
let vdd = v(xa.vdd)
let vh = v(xa.vh)
let t970 = v(xa.t970)
let seth = v(xa.setq) - 0.5 * vdd
let clrl = v(xa.clrq) - 0.5 * vdd

* CMP_H, unboosted, cell node rising at 10 mV/ms
meas tran tcross_h when t970=vh rise=1 td=2m
meas tran tout_h when seth=0 rise=1 td=2m
let delay_h_us = 1e6 * (tout_h - tcross_h)

* CMP_L, boosted, cell node falling at 0.2 V/ms
meas tran tcross_l when vdd=vh fall=1 td=4.9m
meas tran tout_l when clrl=0 rise=1 td=4.9m
let delay_us = 1e6 * (tout_l - tcross_l)
meas tran vdd_l find vdd at=tcross_l
meas tran tail_l find v(xa.xcmpl.t) at=tcross_l
let tail_mv = 1000 * tail_l
meas tran qboost find v(xa.q) at=tcross_l

* supply currents, unboosted before the window and boosted while Q is high
meas tran icmp_idle avg i(v.xa.vcmp) from=1.5m to=2m
meas tran icmp_q avg i(v.xa.vcmp) from=4.5m to=5m
meas tran ib avg i(v.xa.vbias) from=1.5m to=2m
let icmp_na = 1e9 * (0.9 * icmp_idle + 0.1 * icmp_q)
let icmp_boost_na = 1e9 * icmp_q
let ibias_na = 1e9 * ib

echo "vdd_l = $&vdd_l"
echo "tail_mv = $&tail_mv"
echo "delay_us = $&delay_us"
echo "delay_h_us = $&delay_h_us"
echo "q_at_cross = $&qboost"
echo "icmp_na = $&icmp_na"
echo "icmp_boost_na = $&icmp_boost_na"
echo "ibias_na = $&ibias_na"

* held level 0.62 V
let vdd = v(xb.vdd)
let vh = v(xb.vh)
let t970 = v(xb.t970)
let seth = v(xb.setq) - 0.5 * vdd
let clrl = v(xb.clrq) - 0.5 * vdd

* CMP_H, unboosted, cell node rising at 10 mV/ms
meas tran tcross_h when t970=vh rise=1 td=2m
meas tran tout_h when seth=0 rise=1 td=2m
let delay_h_us = 1e6 * (tout_h - tcross_h)

* CMP_L, boosted, cell node falling at 0.2 V/ms
meas tran tcross_l when vdd=vh fall=1 td=4.9m
meas tran tout_l when clrl=0 rise=1 td=4.9m
let delay_us = 1e6 * (tout_l - tcross_l)
meas tran vdd_l find vdd at=tcross_l
meas tran tail_l find v(xb.xcmpl.t) at=tcross_l
let tail_mv = 1000 * tail_l
meas tran qboost find v(xb.q) at=tcross_l

* supply currents, unboosted before the window and boosted while Q is high
meas tran icmp_idle avg i(v.xb.vcmp) from=1.5m to=2m
meas tran icmp_q avg i(v.xb.vcmp) from=4.5m to=5m
meas tran ib avg i(v.xb.vbias) from=1.5m to=2m
let icmp_na = 1e9 * (0.9 * icmp_idle + 0.1 * icmp_q)
let icmp_boost_na = 1e9 * icmp_q
let ibias_na = 1e9 * ib

echo "vdd_l = $&vdd_l"
echo "tail_mv = $&tail_mv"
echo "delay_us = $&delay_us"
echo "delay_h_us = $&delay_h_us"
echo "q_at_cross = $&qboost"
echo "icmp_na = $&icmp_na"
echo "icmp_boost_na = $&icmp_boost_na"
echo "ibias_na = $&ibias_na"
.endc
.end

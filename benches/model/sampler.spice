* model: the sampler's share from the string tap, cell settled at V_OC

vsupply vdd 0 pwl(0 0 0.2m {voc})
xstring vdd t985 t970 0 wstring
xsampler vdd t985 p1 p2 vh 0 sampler

* P2 falls, P1 holds the seven units on T985 for one clock, then P2 shares; kit inverter pairs
vp1 p1_level 0 pwl(0 0 1.003m 0 1.004m {voc} 21m {voc} 21.001m 0)
rp1 p1_level p1_in 10k
xp1a p1_mid p1_in vdd 0 sg13g2_inv_1
xp1b p1 p1_mid vdd 0 sg13g2_inv_1
vp2 p2_level 0 pwl(0 0 0.2m {voc} 1m {voc} 1.001m 0 21.004m 0 21.005m {voc})
rp2 p2_level p2_in 10k
xp2a p2_mid p2_in vdd 0 sg13g2_inv_1
xp2b p2 p2_mid vdd 0 sg13g2_inv_1

.csparam supply = {voc}

.ic v(vh)={0.6895 * voc} v(xsampler.plate3)={0.6895 * voc}

.control
set num_threads=1
save v(vdd) v(t985) v(vh)
tran 2u 24m
meas tran tap find v(t985) at=20.99m
meas tran held find v(vh) at=23.9m
let tap985 = tap / supply
let share_gain = held / tap
let injection_mv = (held - 0.7 * tap) * 1e3
echo "tap985 = $&tap985"
echo "share_gain = $&share_gain"
echo "injection_mv = $&injection_mv"
.endc

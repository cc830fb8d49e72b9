* model: SW2's current into the storage against the cell voltage, ON high, MC low

* The cell steps through the levels of the window and the fall after MC, a millisecond each.
vsupply vdd 0 pwl(0 {0.68 * voc} 1m {0.68 * voc} 1.01m {0.69 * voc} 2m {0.69 * voc}
+ 2.01m {0.70 * voc} 3m {0.70 * voc} 3.01m {0.71 * voc} 4m {0.71 * voc} 4.01m {0.72 * voc}
+ 5m {0.72 * voc} 5.01m {0.8 * voc} 6m {0.8 * voc} 6.01m {0.9 * voc} 7m {0.9 * voc}
+ 7.01m {voc})
vsto sto 0 {vsto}
rsto sto vsto 1

* MC low and ON high through kit inverters on the cell supply
vmc mc_in 0 pwl(0 {0.68 * voc} 1m {0.68 * voc} 1.01m {0.69 * voc} 2m {0.69 * voc}
+ 2.01m {0.70 * voc} 3m {0.70 * voc} 3.01m {0.71 * voc} 4m {0.71 * voc} 4.01m {0.72 * voc}
+ 5m {0.72 * voc} 5.01m {0.8 * voc} 6m {0.8 * voc} 6.01m {0.9 * voc} 7m {0.9 * voc}
+ 7.01m {voc})
xmc mc mc_in vdd 0 sg13g2_inv_1
xon on 0 vdd 0 sg13g2_inv_1

xbias vdd nb pb isw 0 bias
xwire_nb nb 0 cparasitic c=20f
xwire_pb pb 0 cparasitic c=20f
xwire_isw isw 0 cparasitic c=20f
xdut vdd vdd vsto mc on isw 0 pswitch

.option abstol=1e-14 chgtol=1e-18

.control
set num_threads=1
save i(vsto) v(vdd)
tran 2u 8m
let index = 0
foreach at 0.99m 1.99m 2.99m 3.99m 4.99m 5.99m 6.99m 7.99m
  meas tran cell find v(vdd) at=$at
  meas tran current find i(vsto) at=$at
  let sw2_ua = current * 1e6
  echo "sw2_point = $&cell $&sw2_ua"
end
.endc

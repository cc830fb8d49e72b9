* model: the controller's load on the cell node, open-load state, at V_OC and 0.7 V_OC

* The clock stays low, so the sequencer holds MC, P2 and its reset state after VD rises, as
* it does through the open-load clocks. The whole controller has no operating point under
* PSP 103, so the supply ramps up from zero, settles at V_OC and then steps down to 0.7 V_OC,
* above the detector's falling trip at every V_OC.
vsupply vdd 0 pwl(0 0 2m {voc} 6m {voc} 7m {0.7 * voc})
vsto vsto 0 {vsto}
vclk clk 0 0
vdiv8 div8 0 pwl(0 0 2m {voc} 6m {voc} 7m {0.7 * voc})
vref vrefsource 0 0.1
rref vrefsource vref 100k
xdut vdd vdd vsto 0 clk vref div8 magvoc
.ic v(xdut.vh)={0.6895 * voc} v(xdut.xsampler.plate3)={0.6895 * voc}

.control
set num_threads=1
save i(vsupply)
tran 10u 10m 0 5u
meas tran open avg i(vsupply) from=4m to=6m
meas tran tracking avg i(vsupply) from=8.5m to=10m
let load_open_na = -open * 1e9
let load_track_na = -tracking * 1e9
echo "load_open_na = $&load_open_na"
echo "load_track_na = $&load_track_na"
.endc

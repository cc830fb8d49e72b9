* magvoc start-up from a dark cell, light stepped on at 1 ms
.include magvoc_fixture.spice

.option method=trap abstol=1e-14 chgtol=1e-18
.tran 100p 0.75 0 200u uic

.control
run
meas tran voc find v(voc) at=1m
* The first sample is counted from the release by VD: while the cell is still dark, P1 and
* half are a few microvolts apart and the crossing test fires on that.
meas tran t_release when v(xdut.vd)=0.3 rise=1
meas tran t_sample1 when v(xdut.p1)=v(half) fall=1 from=$&t_release
let first_sample_periods = (t_sample1 - 1m) / 0.32
echo "first_sample_periods = $&first_sample_periods"
meas tran t_mcfall1 when v(xdut.mc)=v(half) fall=1 from=$&t_sample1
let t_first = t_mcfall1 + 5m
meas tran vh_first find v(xdut.vh) at=$&t_first
let first_vh_err_pct = 100 * (vh_first / (0.6895 * voc) - 1)
echo "first_vh_err_pct = $&first_vh_err_pct"
.endc
.end

* magvoc whole circuit in divide-by-8 from a dark cell
.include magvoc_fixture.spice

.option method=trap abstol=1e-14 chgtol=1e-18
.tran 100p 1.0 0 200u uic

.control
run
meas tran voc find v(voc) at=1m

* samples: P1 falls at the end of the last MC clock
* Counted from the release by VD: while the cell is still dark, P1 and half are a few
* microvolts apart and the crossing test fires on that (P1 "fell" at 3 us).
meas tran t_release when v(xdut.vd)=0.3 rise=1
meas tran t_sample1 when v(xdut.p1)=v(half) fall=1 from=$&t_release
meas tran t_sample2 when v(xdut.p1)=v(half) fall=2 from=$&t_release
meas tran t_sample3 when v(xdut.p1)=v(half) fall=3 from=$&t_release
let t_end = t_sample1 + 0.64
meas tran t_p2rise1 when v(xdut.p2)=v(half) rise=1 from=$&t_sample1
meas tran t_mcfall1 when v(xdut.mc)=v(half) fall=1 from=$&t_sample1
meas tran t_mcfall2 when v(xdut.mc)=v(half) fall=1 from=$&t_sample2
meas tran t_mcfall3 when v(xdut.mc)=v(half) fall=1 from=$&t_sample3

* mean cell voltage outside the open-load clocks, two periods
let notmc = v(xdut.mc) lt v(half)
let weighted = notmc * v(vcell)
meas tran weight_s integ notmc from=$&t_sample1 to=$&t_end
meas tran area_vs integ weighted from=$&t_sample1 to=$&t_end
let vcell_err_pct = 100 * (area_vs / weight_s / (0.7 * voc) - 1)
echo "vcell_err_pct = $&vcell_err_pct"

* controller current over the second period after the first sample
meas tran ictl_avg avg i(vctl) from=$&t_sample2 to=$&t_sample3
let ictl_na = 1e9 * ictl_avg
echo "ictl_na = $&ictl_na"

* first held value, 5 ms after the share
let t_first = t_mcfall1 + 5m
meas tran vh_first find v(xdut.vh) at=$&t_first
let first_vh_err_pct = 100 * (vh_first / (0.6895 * voc) - 1)
echo "first_vh_err_pct = $&first_vh_err_pct"

* sample ordering: P1 falls, P2 rises, then MC falls
let p1p2_gap_us = 1e6 * (t_p2rise1 - t_sample1)
echo "p1p2_gap_us = $&p1p2_gap_us"
let mc_after_p2_us = 1e6 * (t_mcfall1 - t_p2rise1)
echo "mc_after_p2_us = $&mc_after_p2_us"

* fall from V_OC after each normal MC, up to the first release of CMP_H
meas tran t_release2 when v(xdut.setq)=v(half) fall=1 from=$&t_mcfall2
meas tran t_release3 when v(xdut.setq)=v(half) fall=1 from=$&t_mcfall3
let fall_ms = 1e3 * (t_release2 - t_mcfall2)
echo "fall_ms = $&fall_ms"
let fall_ms = 1e3 * (t_release3 - t_mcfall3)
echo "fall_ms = $&fall_ms"

* lowest tracking point
meas tran vcell_min_v min v(vcell) from=$&t_mcfall1 to=$&t_end
echo "vcell_min_v = $&vcell_min_v"

* supervisor drops after the first sample
let vd_ratio = v(xdut.vd) / v(vdd)
let vd_falls = 0
let index = 1
let last = length(vd_ratio)
while index lt last
  if time[index] gt t_sample1
    if vd_ratio[index - 1] ge 0.5
      if vd_ratio[index] lt 0.5
        let vd_falls = vd_falls + 1
      end
    end
  end
  let index = index + 1
end
echo "vd_falls = $&vd_falls"
.endc
.end

* sequencer testbench: the synthesised netlist on the kit's transistors, divide-by-8, two periods
.include ../build/rtl/sequencer.spice

* The kit's PSP model has no voltage limiting, so a long Newton step while cells switch can stall
* ngspice or leave a flip-flop in the wrong state. Every input therefore steps in 1 ns and carries
* extra PWL corners after each edge, which keep the steps short while the logic settles, and the
* integration is first order.
.option maxord=1

.param vsup = {vdd}

* supply, with the sequencer's own current measured apart from its drivers
vsup sup 0 {vsup}
vmeas sup vdd_seq 0

* CLK rises every 20 ms from 20 ms
vclk clk_in 0 pwl(0 0 0.003u 0 0.01u 0 0.03u 0 0.1u 0 0.3u 0 1u 0 3u 0 10u 0 30u 0 100u 0
+ 300u 0 1m 0 3m 0 9.999999m 0 10m {vsup} 10.000003m {vsup} 10.00001m {vsup} 10.00003m {vsup}
+ 10.0001m {vsup} 10.0003m {vsup} 10.001m {vsup} 10.003m {vsup} 10.01m {vsup} 10.03m {vsup}
+ 10.1m {vsup} 10.3m {vsup} 11m {vsup} 13m {vsup} 19.999999m {vsup} 20m 0) r=0
xclk clk clk_in sup 0 sg13g2_inv_1

* VD rises at 70 ms, between CLK edges
vvd vd_in 0 pwl(0 {vsup} 69.999999m {vsup} 70m 0 70.000003m 0 70.00001m 0 70.00003m 0
+ 70.0001m 0 70.0003m 0 70.001m 0 70.003m 0 70.01m 0 70.03m 0 70.1m 0 70.3m 0 71m 0 73m 0)
xvd vd vd_in sup 0 sg13g2_inv_1

* DIV8 high
vdiv8 div8_in 0 0
xdiv8 div8 div8_in sup 0 sg13g2_inv_1

* Q low from 23 to 53 ms of every 60 ms, out of step with CLK
vq q_in 0 pwl(0 0 22.999999m 0 23m {vsup} 23.000003m {vsup} 23.00001m {vsup} 23.00003m {vsup}
+ 23.0001m {vsup} 23.0003m {vsup} 23.001m {vsup} 23.003m {vsup} 23.01m {vsup} 23.03m {vsup}
+ 23.1m {vsup} 23.3m {vsup} 24m {vsup} 26m {vsup} 52.999999m {vsup} 53m 0 53.000003m 0
+ 53.00001m 0 53.00003m 0 53.0001m 0 53.0003m 0 53.001m 0 53.003m 0 53.01m 0 53.03m 0 53.1m 0
+ 53.3m 0 54m 0 56m 0 60m 0) r=0
xq q q_in sup 0 sg13g2_inv_1

xdut clk div8 vd q mc p1 p2 run on vdd_seq 0 sequencer

* next stages: a gate and some wire on every output
xlmc mc_load mc sup 0 sg13g2_inv_1
xlp1 p1_load p1 sup 0 sg13g2_inv_1
xlp2 p2_load p2 sup 0 sg13g2_inv_1
xlrun run_load run sup 0 sg13g2_inv_1
xlon on_load on sup 0 sg13g2_inv_1
xwmc mc 0 cparasitic c=10f
xwp1 p1 0 cparasitic c=10f
xwp2 p2 0 cparasitic c=10f
xwrun run 0 cparasitic c=5f
xwon on 0 cparasitic c=5f

.control
set num_threads=1
save v(sup) v(clk) v(vd) v(mc) v(p1) v(p2) v(run) v(on) i(vmeas)
set round = 1

* once at the corner's supply, then at the low end of the supply range
repeat 2
  tran 2u 740m 0 1m

  meas tran vs find v(sup) at=1m
  let half = vs / 2
  let high = 0.9 * vs
  let low = 0.1 * vs
  meas tran reset_mc find v(mc) at=50m
  meas tran reset_p1 find v(p1) at=50m
  meas tran reset_p2 find v(p2) at=50m
  meas tran reset_run find v(run) at=50m
  meas tran reset_on find v(on) at=50m
  let reset_errors = (reset_mc lt high) + (reset_p1 gt low) + (reset_p2 lt high) + (reset_run gt low) + (reset_on gt low)

  * Edges are timed with TRIG and TARG because single .meas results keep only seven digits.
  * Count 0 begins at the second CLK edge after VD rises.
  meas tran t_vd when v(vd)=$&half rise=1
  meas tran d_first trig v(clk) val=$&half rise=2 td=$&t_vd targ v(mc) val=$&half fall=1
  meas tran d_mc trig v(mc) val=$&half rise=1 targ v(mc) val=$&half fall=2
  let mc_clocks_first = floor(d_first / 20m + 0.5)
  let mc_clocks = floor(d_mc / 20m + 0.5)

  * both samples: P2 falls before P1 rises, P1 falls before P2 rises, MC falls after P2 rises
  meas tran gap_open1 trig v(p2) val=$&half fall=1 targ v(p1) val=$&half rise=1
  meas tran gap_close1 trig v(p1) val=$&half fall=1 targ v(p2) val=$&half rise=1
  meas tran gap_open2 trig v(p2) val=$&half fall=2 targ v(p1) val=$&half rise=2
  meas tran gap_close2 trig v(p1) val=$&half fall=2 targ v(p2) val=$&half rise=2
  meas tran mc_after1 trig v(p2) val=$&half rise=1 targ v(mc) val=$&half fall=1
  meas tran mc_after2 trig v(p2) val=$&half rise=2 targ v(mc) val=$&half fall=2
  let gap_open1_us = gap_open1 * 1e6
  let gap_close1_us = gap_close1 * 1e6
  let gap_open2_us = gap_open2 * 1e6
  let gap_close2_us = gap_close2 * 1e6
  let mc_after1_us = mc_after1 * 1e6
  let mc_after2_us = mc_after2 * 1e6

  * RUN high while P2 is low anywhere in the run
  let both = v(run) * (vs - v(p2))
  let run_before_p2 = vecmax(both) gt half * half

  * average supply over four idle clocks of the second period, MC low
  meas tran q_idle integ i(vmeas) from=560m to=640m
  let isupply_na = q_idle / 80m * 1e9

  echo "reset_errors = $&reset_errors"
  echo "mc_clocks_first = $&mc_clocks_first"
  echo "mc_clocks = $&mc_clocks"
  echo "p1_p2_gap_us = $&gap_open1_us"
  echo "p1_p2_gap_us = $&gap_close1_us"
  echo "p1_p2_gap_us = $&gap_open2_us"
  echo "p1_p2_gap_us = $&gap_close2_us"
  echo "mc_after_p2_us = $&mc_after1_us"
  echo "mc_after_p2_us = $&mc_after2_us"
  echo "run_before_p2 = $&run_before_p2"
  echo "isupply_na = $&isupply_na"

  if $round = 1
    alterparam vsup = 0.6
    reset
  end
  set round = 2
end
.endc
.end

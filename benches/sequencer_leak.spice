* sequencer leakage: static inputs after a reset and a few clocks, at several supplies
.include ../build/rtl/sequencer.spice

* first order integration, as in the sequencer bench
.option maxord=1
.param vsup = {vdd}

vsup sup 0 {vsup}
vmeas sup vdd_seq 0

* three CLK edges after VD rises, then CLK stays low; each edge takes 1 ns and carries extra
* corners after it, which keep the steps short while the cells switch
vclk clk_in 0 pwl(0 {vsup} 0.499999m {vsup} 0.5m 0 0.500003m 0 0.50001m 0 0.50003m 0 0.5001m 0
+ 0.5003m 0 0.501m 0 0.503m 0 0.51m 0 0.53m 0 0.6m 0 0.999999m 0 1m {vsup} 1.000003m {vsup}
+ 1.00001m {vsup} 1.00003m {vsup} 1.0001m {vsup} 1.0003m {vsup} 1.001m {vsup} 1.003m {vsup}
+ 1.01m {vsup} 1.03m {vsup} 1.1m {vsup} 1.499999m {vsup} 1.5m 0 1.500003m 0 1.50001m 0
+ 1.50003m 0 1.5001m 0 1.5003m 0 1.501m 0 1.503m 0 1.51m 0 1.53m 0 1.6m 0 1.999999m 0
+ 2m {vsup} 2.000003m {vsup} 2.00001m {vsup} 2.00003m {vsup} 2.0001m {vsup} 2.0003m {vsup}
+ 2.001m {vsup} 2.003m {vsup} 2.01m {vsup} 2.03m {vsup} 2.1m {vsup} 2.499999m {vsup} 2.5m 0
+ 2.500003m 0 2.50001m 0 2.50003m 0 2.5001m 0 2.5003m 0 2.501m 0 2.503m 0 2.51m 0 2.53m 0
+ 2.6m 0 2.999999m 0 3m {vsup} 3.000003m {vsup} 3.00001m {vsup} 3.00003m {vsup} 3.0001m {vsup}
+ 3.0003m {vsup} 3.001m {vsup} 3.003m {vsup} 3.01m {vsup} 3.03m {vsup} 3.1m {vsup} 10m {vsup})
xclk clk clk_in sup 0 sg13g2_inv_1

vvd vd_in 0 pwl(0 {vsup} 0.199999m {vsup} 0.2m 0 0.200003m 0 0.20001m 0 0.20003m 0 0.2001m 0
+ 0.2003m 0 0.201m 0 0.203m 0 0.21m 0 0.23m 0 0.3m 0 10m 0)
xvd vd vd_in sup 0 sg13g2_inv_1

vdiv8 div8_in 0 {vsup}
xdiv8 div8 div8_in sup 0 sg13g2_inv_1

vq q_in 0 {vsup}
xq q q_in sup 0 sg13g2_inv_1

xdut clk div8 vd q mc p1 p2 run on vdd_seq 0 sequencer

xlmc mc_load mc sup 0 sg13g2_inv_1
xlp1 p1_load p1 sup 0 sg13g2_inv_1
xlp2 p2_load p2 sup 0 sg13g2_inv_1
xlrun run_load run sup 0 sg13g2_inv_1
xlon on_load on sup 0 sg13g2_inv_1

.control
set num_threads=1
save v(sup) v(mc) i(vmeas)
set round = 1
foreach supply 1.3 1.1 0.9 0.7 0.6 0.5
  alterparam vsup = $supply
  reset
  tran 2u 10m 0 1m
  meas tran q_static integ i(vmeas) from=6m to=10m
  let istatic_na = q_static / 4m * 1e9
  echo "istatic_na = $&istatic_na"
end
.endc
.end

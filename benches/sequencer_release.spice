* sequencer_release: the synthesised sequencer released by the detector on a slow supply ramp, at several clock phases
.include ../build/rtl/sequencer.spice
.include spice/bias.spice
.include spice/detector.spice

* The kit's PSP model has no voltage limiting, so a long Newton step while cells switch can stall
* ngspice or leave a flip-flop in the wrong state. Every input therefore steps in 1 ns and carries
* extra PWL corners after each edge, which keep the steps short while the logic settles, and the
* integration is first order.
.option maxord=1

* supply up at 10 V/s from 10 ms to vtop, as the cell charges its 1 uF, then at 1 V/s to vrun
.param vsup = {vdd}
.param vtop = {vsup}
.param vrun = {vsup}
.param rate = 10
.param tsettle = {10m + vtop / rate + 10m}
vsup sup_source 0 pwl(0 0 10m 0 {10m + vtop / rate} {vtop} {tsettle} {vtop}
+ {tsettle + abs(vtop - vrun) + 1m} {vrun})
rsup sup_source sup 1
cdec sup 0 100p

* The detector's rising trip is a fold that one long step can fail to cross, so this source
* sets a breakpoint every microsecond while the supply passes 0.5 to 0.7 V, and the current tolerance
* is the detector bench's. Its charge tolerance of 1e-18 C as well took over 20 CPU-min for the
* first 70 ms here.
.option abstol=1e-14
vdense dense 0 pulse(0 1 60m 1u 1u 0 2u 10000)
rdense dense 0 1k

* the sequencer's own current, measured apart from the detector and the drivers
vmeas sup vdd_seq 0

* detector and its bias, as in the whole circuit, with the switch reference's mirror as load
vref vref_source 0 0.1
rref vref_source vref 100k
xbias sup nb pb isw 0 bias
xdet sup vref vd nb pb 0 detector
xisw isw isw sup sup sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xwnb nb 0 cparasitic c=20f
xwpb pb 0 cparasitic c=20f
xwisw isw 0 cparasitic c=20f
xwvd vd 0 cparasitic c=10f

* CLK rises every 20 ms from tclock + 20 ms, from a source on the supply through a kit inverter
.param tclock = 0
vclock_phase clock_phase 0 pwl(0 0 0.003u 0 0.01u 0 0.03u 0 0.1u 0 0.3u 0 1u 0 3u 0 10u 0 30u 0
+ 100u 0 300u 0 1m 0 3m 0 9.999999m 0 10m 1 10.000003m 1 10.00001m 1 10.00003m 1 10.0001m 1
+ 10.0003m 1 10.001m 1 10.003m 1 10.01m 1 10.03m 1 10.1m 1 10.3m 1 11m 1 13m 1 19.999999m 1
+ 20m 0) td={tclock} r=0
bclock clock_in 0 v = v(sup) * v(clock_phase)
xclock clk clock_in sup 0 sg13g2_inv_1

* DIV8 held high
xdiv8 div8 0 sup 0 sg13g2_inv_1

* Q low from 23 to 53 ms of every 60 ms, out of step with CLK
vq_phase q_phase 0 pwl(0 0 22.999999m 0 23m 1 23.000003m 1 23.00001m 1 23.00003m 1 23.0001m 1
+ 23.0003m 1 23.001m 1 23.003m 1 23.01m 1 23.03m 1 23.1m 1 23.3m 1 24m 1 26m 1 52.999999m 1 53m 0
+ 53.000003m 0 53.00001m 0 53.00003m 0 53.0001m 0 53.0003m 0 53.001m 0 53.003m 0 53.01m 0
+ 53.03m 0 53.1m 0 53.3m 0 54m 0 56m 0 60m 0) r=0
bq q_in 0 v = v(sup) * v(q_phase)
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

* Rounds: the corner's supply with the clock as it comes, then with a CLK edge just after and
* just before VD rises, both through the first sample only, then the low end of the supply
* range (up to 0.7 V for the detector, then down to 0.6 V). Every round prints the same names, so the worst of each counts.
set round = 1
repeat 4
  if $round = 1 | $round = 4
    tran 2u 560m 0 1m
  else
    tran 2u 340m 0 1m
  end

  * levels against the supply as it ramps
  let half = 0.5 * v(sup)
  let vdh = v(vd) - half
  let clkh = v(clk) - half
  let mch = v(mc) - half
  let p1h = v(p1) - half
  let p2h = v(p2) - half

  * Outputs just ahead of the release, with VD still low. Below 0.45 V (55 ms) VD may cross
  * half the supply while the detector has no bias yet.
  meas tran t_vd when vdh=0 rise=1 td=55m
  let t_reset = t_vd - 1m
  meas tran vs_reset find v(sup) at=$&t_reset
  meas tran reset_mc find v(mc) at=$&t_reset
  meas tran reset_p1 find v(p1) at=$&t_reset
  meas tran reset_p2 find v(p2) at=$&t_reset
  meas tran reset_run find v(run) at=$&t_reset
  meas tran reset_on find v(on) at=$&t_reset
  let high = 0.9 * vs_reset
  let low = 0.1 * vs_reset
  let reset_errors = (reset_mc lt high) + (reset_p1 gt low) + (reset_p2 lt high) + (reset_run gt low) + (reset_on gt low)

  * Edges are timed with TRIG and TARG because single .meas results keep only seven digits.
  * Count 0 begins at the second CLK edge after VD rises.
  meas tran t_edge1 when clkh=0 rise=1 td=$&t_vd
  meas tran d_first trig clkh val=0 rise=2 td=$&t_vd targ mch val=0 fall=1 td=$&t_vd
  let mc_clocks_first = floor(d_first / 20m + 0.5)
  let vd_lead_us = (t_edge1 - t_vd) * 1e6

  * the first sample: P2 falls before P1 rises, P1 falls before P2 rises, MC falls after P2 rises
  meas tran gap_open1 trig p2h val=0 fall=1 td=$&t_vd targ p1h val=0 rise=1 td=$&t_vd
  meas tran gap_close1 trig p1h val=0 fall=1 td=$&t_vd targ p2h val=0 rise=1 td=$&t_vd
  meas tran mc_after1 trig p2h val=0 rise=1 td=$&t_vd targ mch val=0 fall=1 td=$&t_vd
  let gap_open1_us = gap_open1 * 1e6
  let gap_close1_us = gap_close1 * 1e6
  let mc_after1_us = mc_after1 * 1e6

  * RUN high while P2 is low anywhere after the release
  let released = time gt t_vd
  let both = released * (v(run) * (v(sup) - v(p2)) - half * half)
  let run_before_p2 = vecmax(both) gt 0

  echo "reset_errors = $&reset_errors"
  echo "mc_clocks_first = $&mc_clocks_first"
  echo "vd_lead_us = $&vd_lead_us"
  echo "p1_p2_gap_us = $&gap_open1_us"
  echo "p1_p2_gap_us = $&gap_close1_us"
  echo "mc_after_p2_us = $&mc_after1_us"
  echo "run_before_p2 = $&run_before_p2"

  * the second sample and the idle current, in the full rounds
  if $round = 1 | $round = 4
    meas tran d_mc trig mch val=0 rise=1 td=$&t_vd targ mch val=0 fall=2 td=$&t_vd
    let mc_clocks = floor(d_mc / 20m + 0.5)
    meas tran gap_open2 trig p2h val=0 fall=2 td=$&t_vd targ p1h val=0 rise=2 td=$&t_vd
    meas tran gap_close2 trig p1h val=0 fall=2 td=$&t_vd targ p2h val=0 rise=2 td=$&t_vd
    meas tran mc_after2 trig p2h val=0 rise=2 td=$&t_vd targ mch val=0 fall=2 td=$&t_vd
    let gap_open2_us = gap_open2 * 1e6
    let gap_close2_us = gap_close2 * 1e6
    let mc_after2_us = mc_after2 * 1e6

    * four idle clocks of the first period, MC low
    meas tran t_open when mch=0 fall=1 td=$&t_vd
    let idle_from = t_open + 20m
    let idle_to = t_open + 100m
    meas tran q_idle integ i(vmeas) from=$&idle_from to=$&idle_to
    let isupply_na = q_idle / 80m * 1e9

    echo "mc_clocks = $&mc_clocks"
    echo "p1_p2_gap_us = $&gap_open2_us"
    echo "p1_p2_gap_us = $&gap_close2_us"
    echo "mc_after_p2_us = $&mc_after2_us"
    echo "isupply_na = $&isupply_na"
  end

  * CLK edges for the next rounds: one 1 ms after VD rises, then one 1 ms ahead of it. With an
  * edge within a few microseconds of the release, the detector's trip and the flip-flops fell
  * into the same steps and the run stopped there.
  if $round = 1
    set release = "$&t_vd"
    let shift = $release + 1m - 20m * floor(($release + 1m) / 20m)
    alterparam tclock = $&shift
  end
  if $round = 2
    let shift = $release - 1m - 20m * floor(($release - 1m) / 20m)
    alterparam tclock = $&shift
  end
  if $round = 3
    alterparam tclock = 0
    alterparam vtop = 0.7
    alterparam vrun = 0.6
  end
  reset
  let round = $round + 1
  set round = "$&round"
  destroy all
end
.endc
.end

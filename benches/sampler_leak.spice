* sampler_leak: current leaving the held node during the hold
.include ../spice/wstring.spice
.include ../spice/sampler.spice

* held node at V_M,ref, supply at one of three points
.param voc = {vdd}
.param vmref = {0.6895 * voc}
.param point = 1
.param vcell = {point == 1 ? vmref / 0.985 * 0.99 : (point == 2 ? 0.7108 * voc : (vmref - 0.022 * voc) / 0.985)}

* Node 0 is the held node and VSS sits at -vmref. With VSS as node 0, the sensing source reads
* about 20 fA of rounding noise, because the MIM model's 55 mohm series resistors and S2 sit
* inside the held net at 0.6 to 0.9 V. Near 0 V that noise falls far under 1 fA.
vss VSS 0 {-vmref}
vsense 0 VH 0

vsupply VDD VSS {vcell}
xstring VDD T985 T970 VSS wstring
xsampler VDD T985 P1 P2 VH VSS sampler

* hold state: P1 low, P2 high, each through a kit inverter pair
vp1 p1_level VSS 0
rp1 p1_level p1_in 10k
xp1a p1_mid p1_in VDD VSS sg13g2_inv_1
xp1b P1 p1_mid VDD VSS sg13g2_inv_1
vp2 p2_level VSS {vcell}
rp2 p2_level p2_in 10k
xp2a p2_mid p2_in VDD VSS sg13g2_inv_1
xp2b P2 p2_mid VDD VSS sg13g2_inv_1

* comparator input devices on VH, sources held where their nA tails put them
vtail tail VSS {vmref - 0.45}
xcmph VDD VH tail VSS sg13_hv_nmos w=150u l=0.5u as=51p ad=51p ps=300.7u pd=300.7u
xcmpl VDD VH tail VSS sg13_hv_nmos w=150u l=0.5u as=51p ad=51p ps=300.7u pd=300.7u

* Start the operating point from the hold state. Left to itself, the solver can settle with the
* S2 drivers in the wrong state at low VDD.
.param top = {vcell - vmref}
.param bottom = {-vmref}
.param tap = {0.985 * vcell - vmref}
.nodeset v(VDD)={top} v(T985)={tap} v(P1)={bottom} v(P2)={top}
+ v(xsampler.s1_gate)={top} v(xsampler.s3_gate)={bottom} v(xsampler.s1_off)={top}
+ v(xsampler.share_b)={bottom} v(xsampler.tie2_gate)={top} v(xsampler.s2_gate)={bottom}
+ v(xsampler.mid1)={tap} v(xsampler.mid3)={tap}

* Each point is solved at the default gmin, at 1e-21 S and at 1e-18 S (the figure).
* gmin_shift_fa compares the last two.
.control
foreach point 1 2 3
  alterparam point = $point
  reset
  option gmin = 1e-12
  op
  let out = i(vsense) * 1e15
  set default_fa = "$&out"
  option gmin = 1e-21
  op
  let out = i(vsense) * 1e15
  set low_fa = "$&out"
  option gmin = 1e-18
  op
  let out = i(vsense) * 1e15
  let leak = mag(out)
  let shift = mag(out - $low_fa)
  let offset = (v(vh) - v(t985)) * 1e3
  echo "leak_fa = $&leak"
  echo "leak_out_fa_$point = $&out"
  echo "leak_default_gmin_fa_$point = $default_fa"
  echo "gmin_shift_fa_$point = $&shift"
  echo "vh_minus_t985_mv_$point = $&offset"
end
.endc

.end

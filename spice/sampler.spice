* Reference sampler: 7 + 3 MIM units, thick-oxide T-switches and their drivers

.subckt sampler VDD T985 P1 P2 VH VSS

* seven units on VH
xunit1 VH VSS cap_cmim w=51.64u l=51.64u
xunit2 VH VSS cap_cmim w=51.64u l=51.64u
xunit3 VH VSS cap_cmim w=51.64u l=51.64u
xunit4 VH VSS cap_cmim w=51.64u l=51.64u
xunit5 VH VSS cap_cmim w=51.64u l=51.64u
xunit6 VH VSS cap_cmim w=51.64u l=51.64u
xunit7 VH VSS cap_cmim w=51.64u l=51.64u

* three units on the share plate
xunit8 plate3 VSS cap_cmim w=51.64u l=51.64u
xunit9 plate3 VSS cap_cmim w=51.64u l=51.64u
xunit10 plate3 VSS cap_cmim w=51.64u l=51.64u

* 1 pF on the tap. Without it the charge that S2's middle node and tie trade with T985 at the
* P2 edges moves the tap by up to 0.6 V (fast_hot, 1.3 V); with it by about 15 mV, and the tap
* still settles in under a microsecond.
xtap T985 VSS cap_cmim w=25.82u l=25.82u

* Every PMOS well is on VDD. Through the hold VDD stays within 0.02 V_OC of VH, so the junctions
* on the held net see no more than that.

* S1, T985 to VH. The inner device and S2's tie are 32 um long because at fast_hot, with VDD
* just under VH, a 2 um device leaks about 0.3 pA.
xs1_outer T985 s1_gate mid1 VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_inner mid1 s1_gate VH VDD sg13_hv_pmos w=0.3u l=32u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1_tie mid1 s3_gate T985 VDD sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* S2, VH to plate3. It conducts with a V_SG of VH alone, so it is 10 um wide for the share to
* settle in time at slow_cold and V_OC 0.9 V.
xs2_near VH s2_gate mid2 VDD sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xs2_far mid2 s2_gate plate3 VDD sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xs2_tie mid2 tie2_gate T985 VDD sg13_hv_pmos w=0.3u l=32u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* S3, plate3 to VSS
xs3_inner plate3 s3_gate mid3 VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3_outer mid3 s3_gate VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3_tie mid3 s3_gate T985 VDD sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Drivers with break before make. S1 and S3 close only while s2_gate is high, and S2 closes
* only while s1_off is high, two gate delays after S3 has opened. The tie of S2 opens one gate
* delay before S2 closes, so T985 never reaches the shared plates.
xnand_p1 s1_gate P1 s2_gate VDD VSS sg13g2_nand2_1
xinv_s3 s3_gate s1_gate VDD VSS sg13g2_inv_1
xinv_s1off s1_off s3_gate VDD VSS sg13g2_inv_1
xnand_p2 share_b P2 s1_off VDD VSS sg13g2_nand2_1
xinv_tie2 tie2_gate share_b VDD VSS sg13g2_inv_1
xinv_s2 s2_gate tie2_gate VDD VSS sg13g2_inv_1
.ends sampler

* wcmp_noise: input-referred noise of CMP_H at its trip, for the datasheet's estimate
.include ../spice/bias.spice
.include ../spice/wcmp.spice

* cell at the top of the window, VH at V_M,ref, T970 swept through VH to find the balance
.param vh = {0.6895 * vdd}
vsupply sup 0 {0.7108 * vdd}
vhold vh 0 {vh}
vbase base 0 {vh}
vin t970 base dc 0 ac 1
xbias sup nb pb isw 0 bias
xwire_isw isw 0 cparasitic c=20f
xcmp sup t970 vh setq 0 nb pb 0 wcmp
xwire_setq setq 0 cparasitic c=10f

* ngspice has no periodic noise analysis, so this is the small-signal noise at the balance
* point, integrated over the comparator's bandwidth (1 Hz to 10 kHz; its delay is 10 to 70 us)
.control
set num_threads=1
dc vin -10m 10m 20u
meas dc balance when v(xcmp.a)=v(xcmp.b)
alter vin dc = $&balance
noise v(xcmp.a) vin dec 20 1 10k
setplot noise2
let noise_uv = inoise_total * 1e6
echo "cmp_noise_uv = $&noise_uv"
setplot dc1
let offset_mv = balance * 1e3
echo "cmp_offset_mv = $&offset_mv"
.endc

.end

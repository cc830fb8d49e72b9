# Bias late on the fast ramp at ss, 0 C with best-case resistors

The crossings run of commit a7757d3 (doc/crossings.md) had the bias ready at 0.506 V on the 10
us ramp to V_OC 1.3 V at slow_cold_bcs (ss, 0 C, bcs passives), against bias_startup's 0.50 V.
The same case reached 0.487 V on the 100 ms ramp, and the signed-off slow_cold corner gave 0.487
V on the fast ramp to 0.9 V.

The injector's gate XB rests on its hold capacitor while X is high, and the gate capacitance of
the two injector devices couples the ramp onto it. XB sat 25 to 50 mV above VSS while NB was
charging. At ss and 0 C the LV PMOS injector only starts to conduct near VDD = 0.45 V, so every
10 mV taken from its gate drive moves the start later. Best-case resistors make it worse,
because the larger final current needs NB higher before ISW reaches 90% of it.

Attempts at slow_cold_bcs and V_OC 1.3 V, each on a 40 us copy of the bench's fast ramp with the
kit's corner models (the kept one was then run on the bench itself):

| Change | Ready (V) | Side effect |
|---|---|---|
| none | 0.506 | |
| injector 16 um instead of 12 um | 0.511 | more gate on XB |
| injector 24 um | 0.566 | XB lifted further |
| XB pull-down 1 um instead of 0.3 um | 0.495 | 0.8 nA more leakage at fast_hot |
| XB pull-down 2 um, hold 24 x 24 um | 0.489 | 2.3 nA more leakage at fast_hot |
| hold 24 x 24 um | 0.495 | none |
| hold 32 x 32 um | 0.489 | one detector mismatch run (tt, sample 8) stopped at the trip |
| hold 36 x 36 um | 0.487 | bias_start's slow ramp stopped at fast_hot |
| hold 40 x 40 um | 0.487 | none |

We kept the 40 x 40 um hold capacitor (2.4 pF in place of 0.38 pF). It changes nothing once the
bias runs, so the currents at every corner are as before. The detector's trip is a fold that a
single time step can fail to cross (doc/notes/detector-trip-timestep.md), and the detector sits
in the bias_start and detector benches, so any change to the bias moves their step history. With
32 x 32 um one of the 90 detector mismatch runs stopped at the trip, and with 36 x 36 um the
slow ramp of bias_start stopped at fast_hot. With 40 x 40 um every run went through.

The minimum inverter now takes longer to charge XB once X falls, so on the fast ramp the
injector lets go 0.8 to 1.9 us after the sensor trips instead of 0.2 to 0.8 us, and ISW peaks at
0.9 to 2.3 uA for a microsecond or two (0.2 to 0.4 uA before). Twenty microseconds later ISW is
within 11% of where it was, and within 3% after fifty. The slow-ramp ready voltages are the same
as before to within 1 mV. A wider XB pull-up would shorten the peak, but with 1 um the slow ramp
at slow_cold_low stopped with a time step too small at the end of the ramp, so we left it at
minimum size.

The slow ramp at this crossing still reads 0.487 V, which is a limit of the core and not of the
start-up. NB settles at 0.41 V at ss and 0 C with bcs resistors, and the PMOS mirror needs about
70 mV across it, so ISW comes within 10% of its final value only above 0.487 V. A larger hold
capacitor cannot move that.

Figures from the bias_start bench on the schematic, fast and slow ramp, worst of the two:

| Corner | V_OC (V) | Before (V) | After (V) |
|---|---|---|---|
| tt | 1.1 | 0.411 | 0.400 |
| tt | 1.3 | 0.419 | 0.407 |
| slow_cold | 0.9 | 0.487 | 0.470 |
| slow_cold | 1.3 | 0.502 | 0.485 |
| fast_hot | 1.3 | 0.343 | 0.343 |
| slow_cold_bcs | 1.3 | 0.506 | 0.487 |
| slow_cold_bcs | 0.6 | 0.475 | 0.474 |

The "before" figures come from the same bench on commit a7757d3's bias, run with the kit's
corner models. The "after" figures come from `signoff sim signoff/magvoc.toml bias_start
--corner tt,slow_cold,fast_hot` (with `--at vdd=1.3` for the second tt and slow_cold lines) on
commit a3fa457, and from `make crossings` on the same commit.

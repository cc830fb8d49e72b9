# Sampler bench without the sequencer's leakage

## What failed

The sampler bench on the real controller (benches/sampler_load.py, doc/notes/sampler-real-load.md)
put every analog block on the open cell but replaced the synthesised sequencer with eight kit
cells that time P1, P2 and MC. Those eight cells draw 17.4 nA at fast_hot, V_OC 1.3 V, while
the synthesised sequencer draws about 314 nA there with static inputs. The open cell therefore
carried about 195 nA in the bench against about 500 nA in the chip, and vmref_accuracy was
signed off at -0.497 % where the chip sits near -0.93 %. signoff/sampler.toml still judged the
drawn sampler with the first deck (benches/sampler.spice), whose ideal 250 nA sink, ideal
10 nA comparator tails and behavioural SW2 stood in for the rest of the controller.

## Fix

The bench now puts the sequencer's own kit cells on the cell. The run takes spice/magvoc.spice
and rewrites only the sequencer's instance. The real sequencer (the "sequencer" cell, so
whatever `make rtl` builds) keeps its inputs, CLK low and DIV8 low as in the clock before a
sample, and VD and Q from the detector and the latch, but its outputs drive only their own nets
(MC_HELD and the rest). A second instance, the stand-in of benches/sampler_load_cells.spice,
renamed sequencer_timing, times P1, P2 and MC from the fixture's levels and drives the blocks.
The figures check that the held copy keeps MC high over the 2 ms before the sample from which
the load is read.

We did not clock the real sequencer into its sample. A sample of a normal period comes after
the reset release, two synchroniser clocks and a whole first period, some 23 clocks or 460 ms
of the whole circuit, against the 100 ms from the open load to the sample that the bench
simulates now. A faster clock for the held copy alone (22 rises at 50 kHz from 2 ms, DIV8 high,
which brings it to the fifth clock of the second period) was tried at fast_hot, V_OC 1.3 V, and
the stretch of clocks alone took 365 CPU-s, so the run was stopped and the clock taken out.
With no clock edge after VD rises, the counter's flip-flops stay in reset through the
synchroniser (ready low), so the held copy sits in the state at the start of a first period.

The leakage depends on that state. On the sequencer alone at fast_hot, V_OC 1.3 V (a deck by
hand, not committed), the 58-cell sequencer draws:

| State | Current |
|---|---|
| VD low, in reset | 307.4 nA |
| VD high, no clock edge since (the bench's held copy) | 313.8 nA |
| fifth clock of a period, MC and P1 high, CLK low (the chip before a sample) | 361.4 nA |

The stand-in's eight cells remain as well (17.4 nA), so at fast_hot the bench carries about
30 nA less than the chip before a sample. By the cell's diode law that is about 0.5 mV, or
0.04 points of vmref_err_pct, so the chip's figure at fast_hot, V_OC 1.3 V, is nearer
-0.97 % than the -0.93 % that the bench gives. At tt and slow_cold the sequencer draws a few
nanoamperes and the difference is negligible.

signoff/sampler.toml now runs the same command bench. It lists the drawn sampler alone, so the
bench adds the other blocks from spice/, the sequencer from build/rtl/sequencer.spice and the
kit's standard cells, as the first deck took the window string, and benches/sampler.spice is
gone. A first attempt that listed every block in sampler.toml failed its row, because signoff
holds an analog row on extracted netlists and only the sampler is drawn. The layout checks and
the layout fault are unchanged.

## Cost

With the sequencer's 772 transistors on the cell, every Newton iteration costs about three times
as much. The first run at fast_hot, V_OC 1.3 V, with the bench as it was otherwise, took
6.60 CPU-min against 1.5 to 2.4 before. Two changes cut it without moving the figures:

1. The hold ends once it holds one whole window cycle, at the second rise of Q from 2 ms after
   P2, where it ran 18 ms before. The held value is the mean of VH over that cycle. In the
   full-length run the three cycles gave -0.9324, -0.9324 and -0.9325 %.
2. The step limit is 100 us in place of 20 us, because the open-load clocks are a smooth settling
   and the window's events set their own steps, and the rescue stretches at the VH preset and
   at the sample end 20 us after their edge in place of 50 us.

| Bench | fast_hot, 1.3 V | CPU-min |
|---|---|---|
| full hold, 20 us steps | -0.9324 % | 6.60 |
| one cycle, 20 us steps | -0.9322 % | 4.84 |
| one cycle, 100 us steps (committed) | -0.9319 % | 4.67 |

A run now costs 4.6 to 5.3 CPU-min with the 58-cell sequencer. About 60 CPU-s go to the first
0.52 ms (the start from uic and the restart that presets VH), 50 to the open-load clocks, 60 to
70 to the 21 us around the sample and 100 to the hold. The 66 runs of a CI sign-off of
signoff/magvoc.toml come to about 310 CPU-min, against about 120 before, and signoff/sampler.toml
adds six more runs.

## Results

Nominal runs from `signoff sim signoff/magvoc.toml sampler --corner C --at vdd=V` (tt at
V_OC 0.9 V from the sampler.toml run below), with the 58-cell sequencer of rtl/sequencer.sv and with the 39-cell ripple counter that is being
written to cut the leakage (built in a scratch copy for this comparison). The load is the cell's
whole current over the 2 ms before the sample.

| Corner | V_OC | vmref_err_pct, before | load, before | vmref_err_pct, 58 cells | load | vmref_err_pct, 39 cells | load |
|---|---|---|---|---|---|---|---|
| fast_hot | 1.3 V | -0.497 % | 194.7 nA | -0.932 % | 498.2 nA | -0.830 % | 428.1 nA |
| slow_cold | 0.9 V | -0.034 % | 45.8 nA | -0.034 % | 46.2 nA | -0.034 % | 46.0 nA |
| tt | 1.3 V | -0.361 % | 82.7 nA | -0.377 % | 95.4 nA | | |
| tt | 0.9 V | -0.041 % | 65.4 nA | -0.047 % | 70.7 nA | | |

At fast_hot, V_OC 1.3 V, the open cell stands -1.019 % under V_OC at the sample, -0.639 % from
its load and -0.383 % from its settling, and the share settles in 0.68 us. At slow_cold,
V_OC 0.9 V, the share settles in 480 us (493 us before). The three mismatch samples run at tt,
V_OC 1.3 V, gave -0.366, -0.374 and -0.389 %. The 39-cell sequencer takes 3.6 to 3.7 CPU-min a
run.

The fast_hot figure agrees with the whole circuit, where VH ends the second sample at -0.77 %
and settles to -0.94 to -0.98 % in tracking. It is inside the limit by 0.07 points before
mismatch, which the specification samples only at tt.

`signoff run signoff/sampler.toml` on commit c87bafb ended with SIGNOFF PASS: DRC, LVS,
extraction, the layout fault, and vmref_accuracy at its six points on the real load.

| Corner | V_OC 0.9 V | V_OC 1.3 V |
|---|---|---|
| tt | -0.047 % | -0.377 % |
| slow_cold | -0.034 % | -0.341 % |
| fast_hot | -0.405 % | -0.932 % |

Those six runs took 4.5 to 5.6 CPU-min each, 31 CPU-min in all.

## Crossings

`python3 scripts/crossings.py --bench sampler --jobs 2` ran the six V_M,ref cases on commit
c87bafb, and every row was met. The earlier figures in doc/crossings.md come from the deck with
the ideal stand-ins (commit a3fa457).

| Crossing | V_OC | vmref_err_pct | earlier | share_settle_us | earlier | load | CPU-min |
|---|---|---|---|---|---|---|---|
| slow_cold_low | 0.9 V | -0.034 % | -0.326 % | 479.9 | 604.5 | 46.2 nA | 5.1 |
| fast_hot_low | 0.9 V | -0.405 % | -0.315 % | 3.98 | 3.9 | 366.0 nA | 4.9 |
| fast_hot_wcs | 0.9 V | -0.367 % | -0.321 % | 4.86 | 4.8 | 325.7 nA | 4.9 |
| fast_hot_wcs | 1.3 V | -0.874 % | -0.689 % | 0.83 | 0.8 | 448.7 nA | 4.4 |
| slow_cold_bcs | 0.9 V | -0.063 % | -0.325 % | 366.3 | 489.4 | 76.5 nA | 5.6 |
| slow_cold_bcs | 1.3 V | -0.382 % | -0.678 % | 2.62 | 2.7 | 98.4 nA | 6.2 |

doc/crossings.md was not rewritten. The script writes the whole document from the reports under
build/crossings, and this build held only the sampler's, so the other 30 cases would have been
listed as not run. The next full `make crossings` writes these figures into it.

## Status

Fixed in the bench, except that the held copy's state draws about 48 nA less than the fifth
clock at fast_hot. The binding rows now see the sequencer's leakage and are met at the points
run, with 0.07 points to spare at fast_hot, V_OC 1.3 V (about 0.03 once the state is allowed
for). The smaller sequencer gains 0.10 points there. The next levers on the open cell's load at
hot are the logic's leakage and VH's pull through the comparator inputs as the cell falls.

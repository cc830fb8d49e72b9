# Ripple counter stages with no clock in the flow

## What failed

On the ripple sequencer (42 cells, count stages 1 to 6 clocked by the fall of the stage below),
scripts/flow.py stopped after the floorplan because check_setup found 6 register pins with no
clock. The constraints declared only CLK, so the paths of those stages were not timed.

Two ways of declaring the stage clocks went wrong before a third worked, each tried with OpenSTA
on the synthesised netlist and the kit's slow and fast Liberty:

| Generated clock on | What happened |
|---|---|
| each lower stage's Q, -invert | OpenSTA never got through check_setup (stopped by a 60 s time-out) |
| the inverter after each stage | ran, but the inverter also feeds the lower stage's D and the decode, so the clock was data launched on its falling edge up to 640 ms into the common period, where OpenSTA's single-precision times step by 16 to 64 ns. Hold slacks of most of a nanosecond came out as exactly 0.00 |
| the stage's own CLK pin, master the lower stage's CLK pin, -divide_by 2 | runs in under a second. Only rising edges launch data, and every hold check falls at time 0 |

A generated clock that OpenSTA cannot trace back to its source hangs check_setup the same way
(tried with one on a tie cell's output). Neither trial printed the warning about such clocks, so
only a time limit stops it.

With the clocks on the CLK pins, the removal checks of the stage resets still failed, by up to
1.52 ns at the slow corner and 0.65 ns at the fast one (stage 6, before placement). The reset of
stages 1 to 3 is ready, and the reset of stages 4 to 6 also takes short_period. Each check
compared a release launched by CLK with the rippled clock edge at the stage, which comes later.

In a session that loads both corners, as the flow's own final report does, the fast corner's
check of stage 6 used the slow corner's latency of its clock (2.18 ns against 0.84 ns), as
`signoff help closing` warns.

## Cause

Nothing in the netlist tells OpenSTA that a flip-flop output is a clock, and the obvious place
for the definition (the divider's own output) is the one that hangs it. The removal checks guard
a release that coincides with a rippled edge, and no such edge exists. Ready rises at a clock edge
where count bit 0 is still held low, and short_period changes only at the step from count 0 to 1,
where bit 0 rises. At neither edge is any stage above bit 0 clocked.

## Fix

scripts/flow.sdc traces the netlist. Every register whose clock comes through an inverter from
another register's Q gets a clock generated on its own CLK pin, divided by 2 from the lower
stage's CLK pin. The lower stage must be a toggle stage (D from an inverter of its own Q), or the
SDC stops with an error. The removal checks from the ready and short_period registers to those
stages' RESET_B pins are false paths. Their recovery checks stay.

scripts/flow.py now takes the slack from two timing runs of its own on the routed design, one
with only the slow corner loaded and one with only the fast corner, with the extracted
parasitics. Each OpenROAD run is limited to 300 s and the whole flow to 900 s, and an overrun
fails the bench. On the binary counter that the ripple one replaces, the SDC adds no clock and
the flow still passes.

Two scratch runs of the script confirmed the failures. With the stage clocks left out of a copy
of the SDC, it stopped on 6 register pins with no clock. With the clocks on each lower stage's Q
and the limit of a run cut to 20 s, the floorplan's OpenROAD run was ended at 20 s and the script
stopped with the flow's failure.

# sequencer: transistor transients stalling or flipping state

## What failed

The sequencer bench stopped with "timestep too small" at CLK edges in most runs, at every corner
and at both supplies. Some runs that finished had a counter flip-flop change state on a falling
CLK edge, so MC fell after three clocks instead of ten. The gate-level netlist itself gives the
right sequence in Icarus with the kit's cell models.

## Cause

The kit's PSP model (OSDI) has no voltage limiting, so a Newton step taken while cells switch can
run off to kilovolts. ngspice then retries with a shorter step, but an OSDI device evaluates every
iteration from the last iterate rather than from the last accepted point, so one diverged attempt
poisons all the retries and the step shrinks to nothing. We saw this in a copy of the model built
to print its terminal voltages. A step that does converge can also land a latch in its other
state (see latch-step-flip.md for the charge tolerance behind that).

## Fix, partly

Every bench input steps in 1 ns and carries extra PWL corners 3 ns to 3 ms after each edge, which
keep ngspice's steps short while the logic settles, and the deck integrates at first order. With
this the whole bench (740 ms at the corner supply, then at 0.6 V) gives the right sequence at tt,
slow_cold and fast_hot, in 11 to 12 minutes a corner. One earlier slow_cold run of the same deck
(before the clock counts were rounded, which changes no simulation) still stopped at the falling
CLK edge at 150 ms, so the margin is thin. A charge tolerance of 1e-18 C on top made a 330 ms
check run longer than 12 minutes, so it was stopped. See also sequencer-flipflop-low-supply.md.

# Clock edges crossed in one time step

## What failed

In restarted whole-circuit runs at tt, V_OC 1.1 V, the sequencer reset itself at a CLK edge
with VD high: at 0.21 s the synchroniser, `ready` and the counter bits all fell within 3 ns while
VD stayed at 1.1 V, and the first open load was cut short.

## Cause

The bench's clock phase was a periodic `pulse(0 1 10m 1n 1n 10m 20m)`. ngspice-45 drops the
breakpoint at the end of the rising edge in some periods (0.03, 0.15 and 0.21 s of a plain RC
deck, whatever minbreak is), so the next time point lands 30 ns later and the whole 1 ns edge is
taken in one step. Fifteen flip-flops then switch inside a single Newton solve, which without
voltage limiting in PSP 103 can converge to a state with the wrong flip-flops flipped.

## Fix

The runner writes the clock phase as a PWL with explicit corners at both ends of every 1 ns
edge and at 2 ns to 10 us after it (benches/restart.py, `clock_phase`). Every edge now gets
six or more points while the logic settles.

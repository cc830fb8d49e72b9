# Time steps accepted with the logic in the wrong state

## What failed

With restarts from the last accepted point the whole circuit no longer stopped, but some runs
went on with a state that no input explains. At 0.3588 s of a tt run (V_OC 1.1 V, tmax 20 us)
one 7 ns step took `vd_sync_0` and `div8_sync_0` low and set the window latch, with VD, SETQ
and CLRQ all unchanged; the next clock edge then reset the sequencer. In another run the latch
sat at half the supply for 8 ms while neither input asserted, drawing 7 uA.

## Cause

When a Newton solve fails, ngspice cuts the step and tries again from the last iterate, not
from the last accepted point, and PSP 103 under OSDI has no limiting. Mostly the retry goes on
to NaN (the restart handles that), but sometimes it converges, into another basin of the many
bistable nodes: the wrong flip-flop states, or the latch's metastable point, which large
implicit steps keep stable. No message marks either case.

## Fix

The runner watches the raw file while ngspice writes it (benches/system.py, `StateWatch`): a
flip-flop may change only within 20 us after a rising CLK edge or while its reset is low, the
latch may change only while SETQ or CLRQ asserts, and the latch may not stay between 20% and
80% of the supply for more than 5 us. At the first row that breaks one of these, ngspice is
stopped and the run restarts from the row before it, where a fresh operating point and short
first steps pass the event. The watch has its own tests in tests/test_figures.py.

# sequencer: gaps measured as zero

## What failed

The first sequencer bench printed every P1-to-P2 gap as exactly 0 us, although the waveforms
showed P2 rising some hundreds of picoseconds after P1 fell.

## Cause

ngspice keeps the result of a `meas ... when` to seven significant digits, so two edges near
300 ms round to the same time.

## Fix

Each gap is one `meas` with TRIG and TARG, whose difference is taken before rounding.

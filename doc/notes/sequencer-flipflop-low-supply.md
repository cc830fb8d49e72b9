# Kit flip-flops unreliable on transistors below about 1 V

The whole-circuit benches stop or mis-sequence once the sequencer runs on the kit's transistors
from the cell node. We took the smallest circuit that shows it: a toggle stage of
sg13g2_dfrbpq_1 (Q fed back through sg13g2_inv_1) followed by a second flip-flop that copies it,
clocked at 50 Hz through sg13g2_buf_8 from an ideal 1 ns edge, supply ideal, reset released at
1 ms. Each case ran once in ngspice at tt, 27 C, for 0.2 s (eight clocks are checked):

| supply | options | toggles | shift errors |
|---|---|---|---|
| 1.3 V | trap, reltol 1e-4, abstol 1e-14, chgtol 1e-18, tstep 100 ps | 8 of 8 | 0 |
| 0.9 V | same | 8 of 8 | 2 |
| 0.9 V | same, two sg13g2_dlygate4sd3_1 between the stages | 8 of 8 | 2 |
| 0.7 V | same | 8 of 8 | 0 |
| 0.7 V | same, one delay cell between the stages | 8 of 8 | 2 |
| 0.6 V | same | 6 of 8 | 1 |

At 1.3 V every option set gives the same, correct result. Below 1 V the outcome changes with the
integration method (gear drops toggles that trapezoidal keeps), with the charge tolerance (the
default 10 fC is above the charge of a flip-flop's inner nodes, so steps that flip a latch are
accepted) and with tstep, and adding delay to the data path does not remove the errors. In one
waveform at 0.8 V the second stage's master latch took the new data about 20 ns after the edge,
because its PMOS pass gate closes only when clkpos rises, and the LV PMOS is several times weaker
than the NMOS at that supply. So part of what we see is a real hold problem of the cell at low
supply and part is numerical, and we could not separate the two with the runs above.

Three settings are needed for any trustworthy digital transient on this kit: the trapezoidal
method, chgtol of 1e-18 C with abstol 1e-14 A, and clock edges near a nanosecond. The whole-circuit
benches use them. They were not enough on their own. The sequencer bench now gives the right sequence at every
corner and at 0.6 V with first-order integration and extra time points after each input edge
(sequencer-transient-stall.md), but the whole-circuit transient still stops, so function_tt and
the other whole-circuit rows are open.

The fix we intend is a sequencer whose registers are pairs of kit latches on two non-overlapping
phases made from CLK, with a gap of several gate delays, so that no data path races the cell's
own clock inverters. Its bench must show the same sequence at 0.6 V, slow_cold, under two option
sets before the whole circuit is run again.

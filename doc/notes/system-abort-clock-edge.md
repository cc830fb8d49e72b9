# Whole circuit stopping at a clock edge

When the trip is passed (with rshunt 1e12, xmu 0.49, or linear resistors in the detector), the
runs stop at exactly 150.000 ms, the start of the 1 ns clock ramp where CLK falls after the
counter has reached 2. The last accepted point is the breakpoint itself, and every try at the next
step fails.

## Smallest deck

benches/repro/clock_edge_abort.spice holds only the cell on 1 uF, the synthesised sequencer, its
clock inverter, and kit inverters for VD (released at 62 ms), DIV8 and Q. It stops at 150.000 ms
in 60 s. Two variants narrow it down:

| deck | result | shortest step at the clock edges |
|---|---|---|
| sequencer on the cell node | stops at 150.000 ms | 7e-15 to 7e-14 s from 70 ms on |
| sequencer on an ideal 1.1 V supply | runs to 200 ms | 5e-15 to 1.3e-14 s from 160 ms on |
| two sg13g2_dfrbpq_1 (toggle and copy) on the cell node | runs to 200 ms | 2.6e-12 s |

The steps shrink from edge to edge as the cell node charges. In the detector-and-sequencer deck
with xmu 0.49 the shortest step is 6e-12 s at the 40 ms edge and 2e-14 s at 140 ms. At 140 ms the
clock ramp itself is taken in steps of about 1e-11 s, and the step right after the ramp's end
drops from 3.7e-12 s to 1e-14 s, which is two Newton failures in a row. At 150 ms the failures do
not stop.

## Cause

The two-flip-flop deck keeps picosecond steps at the same supply and edge rate, so the problem
needs the synthesised sequencer and not only the flip-flop cell. Two suspects were checked in
clock_edge_abort.spice and neither is the cause:

| change to the deck | result |
|---|---|
| sample-ordering loop broken (P1 taken straight from p1_reg) | stops at 150.000 ms |
| every flip-flop reset by VD instead of ready | runs to 200 ms, steps still 1e-14 s at every edge |
| clock source ramp of 4 ns instead of 1 ns | stops at 150.000 ms |
| clock source ramp of 100 ps instead of 1 ns | runs to 200 ms, shortest steps 1e-13 to 2e-13 s |

In every sequencer run the failures sit at the same place. The clock source's 1 ns ramp ends at a
breakpoint, and the kit inverter's CLK output crosses half the supply 40 ps before that
breakpoint (10 to 90 % in 0.56 ns). So all fifteen flip-flops switch their clock inverters at the
breakpoint, where ngspice restarts with a first-order step of a tenth of the last one, and Newton
fails two or three times on that step. The step after the breakpoint gets shorter with each edge as
the cell node charges, until one edge does not recover.

## What was tried

A clock source that steps in 100 ps puts the breakpoint before the inverter switches, while the
kit inverter still makes the edge that the flip-flops see. In clock_edge_abort.spice this takes
the shortest step at the clock edges from 1e-14 s to about 1e-13 s and the run completes. In the
whole circuit (with rshunt 1e12 so that it passes the trip) it still stops at 150.000 ms, so the
fixture keeps its 1 ns step for now. The breakpoint explains part of the margin lost at each
edge but not all of it.

A sequencer whose registers are kit latches (sg13g2_dlhrq_1 and sg13g2_dllrq_1) on two
non-overlapping phases made from CLK is meant to remove the racing paths at the edge. The phases can be
made with a NOR pair cross-coupled through two inverter delays, so that phase 1 (CLK high) and
phase 2 (CLK low) are both low for a few gate delays. Every register becomes a phase 1 latch
followed by a phase 2 latch, and ready is taken from a phase 2 latch so that the counter's reset
is released half a clock before the next count. The existing make rtl flow can map it, with the
flip-flop inference replaced by explicit latch instances. This has not been built or run.

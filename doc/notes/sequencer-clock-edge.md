# Kit flip-flops race through on slow clock edges

A toggle stage of sg13g2_dfrbp_1 with its Q fed back through sg13g2_inv_1 was run in ngspice at
tt, 1.2 V and 0.6 V, with the clock edge at its CLK pin varied. With a 100 ps edge it toggled
once a period at every supply. With a 10 ns edge it toggled on both edges, or pulsed, and the
result changed with the time step and the integration method (gear or trapezoidal, reltol 1e-3
or 1e-4), so no setting of ngspice rescues it.

The cause is in the cell: its clkneg and clkpos inverters follow a slow CLK slowly, so both
transmission gates conduct together for nanoseconds, which is far longer than the few gate delays
of the path from D to Q.

The fix is to keep every clock edge at the flip-flops near a nanosecond or faster. The benches
drive CLK with a 1 ns edge into a kit inverter powered from VDD, which is what a clock source on
the cell node gives.

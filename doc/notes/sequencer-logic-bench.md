# Sequencer testbench, reset test and OpenROAD flow

The sequencer is checked at its ports only, so that any implementation with the same port
behaviour passes. verif/sequencer_tb.sv drives the DUT and a reference model
(verif/sequencer_model.sv) with the same inputs and compares MC, P1, P2, RUN and ON at the end of
every clock and 50 ns after every change of VD, DIV8 or Q. The model counts clocks within the
period and knows nothing of the RTL's registers. `make logic` (or the signoff bench `logic`) runs
the testbench on rtl/sequencer.sv and on the synthesised build/rtl/sequencer.v with the kit's
cell models, then the reset test, and prints the sum of both runs.

## Checks

| Check | When |
|---|---|
| Five outputs against the model | end of every clock, and after every input change |
| RUN high only while P2 is high | every change of RUN or P2 |
| P1 and P2 never high together | every change of P1 or P2 |
| P1 falls, P2 rises, MC falls and RUN rises, in that order, at the sampling edge | every sample |
| First sample twelve clock ends after the release of VD, later ones in the fifth clock of MC | every sample |

The model passes DIV8 through one flip-flop and loads the period length from it as clock 0 ends,
two flip-flops in all, as the ripple sequencer does (div8_sync, then short_period at count 0). A
design with one stage more or less takes a DIV8 that changes next to count 0 one period early or
late, and fails. Scratch copies of the ripple sequencer gave 8,081 failures with div8_sync
removed, on the RTL and on its netlist alike, and 2,649 on the RTL with a third flip-flop added.
The counter that the ripple one replaces, with two synchroniser flip-flops ahead of the count-0
load, gives the same 2,649 on its RTL.

## Stimulus

The seed is fixed (20261223) and every section is bounded by clocks:

- power-up with VD low for three clocks
- VD released at ten phases of the clock (1 us after and before each edge, and between), with
  both period lengths
- DIV8 raised at every count of the long period and dropped at every count of the short one, and
  held for a single clock at each of counts 0 to 15
- VD dropped in the synchroniser, at every count of the first and of a later period (all of the
  short period, and counts 0 to 12, every sixteenth from 15, and 120 to 127 of the long one)
- 20,000 clocks of random VD drops and DIV8 toggles

Q toggles at random times throughout, so ON is checked with RUN high and low.

The reset test (verif/reset_tb.sv) runs six copies of the synthesised netlist from an unknown
state, with VD unknown, then low before the first clock edge for two clocks, and released at
three phases with DIV8 low and high. Every output is sampled at each falling clock edge and after
each output change from the moment VD has been low for 1 us, and any X or Z is counted.

## Flow

scripts/flow.py runs the kit's stock OpenROAD-flow-scripts on build/rtl/sequencer.v
(SYNTH_NETLIST_FILES, so the placed netlist is the simulated one) in build/flow, or in
$SIGNOFF_DIR under signoff. The settings are CORNERS = slow fast with the platform's slow and fast
Liberty, a 100 um core in a 150 um die, CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100,
HOLD_SLACK_MARGIN 0.05 ns, and tracks on the cells' grid. The constraints (scripts/flow.sdc) are a
20 ms clock and 5% early and late derates, with these exceptions:

| Exception | Reason |
|---|---|
| P2 input of the gate driving P1 disabled | breaks the ordering loop, which is kept on purpose |
| false paths from DIV8 and VD | both are synchronised before they reach the logic |
| 1000 ns from Q to ON | Q comes from the window latch, with no relation to CLK |
| a clock divided by 2 on the CLK pin of every ripple stage | the stage is clocked by the stage below, not by CLK |
| no removal check from ready and short_period to those stages | both change only at edges that clock no stage above bit 0 |

The SDC finds the ripple stages by tracing each register's clock back to an inverter of another
register's Q, and stops with an error on a stage that does not toggle. The clocks are named by
their ratio to CLK (clk_div2 up to clk_div64). doc/notes/sequencer-ripple-clocks.md tells why they
sit on the CLK pins.

After the flow, the script times the routed design with its extracted parasitics twice more, once
with only the slow corner loaded and once with only the fast one, because a session with both
corners gives a divided clock the slow corner's latency at the fast corner too. It prints both
corners' slack and the worst of each. It reads the routing violations from the flow's metrics,
and fails when a figure is missing or is no number, when a timing run read another corner or no
parasitics, or when check_setup reports a register with no clock or a generated clock cut off
from its source. Every OpenROAD run is limited to 300 s and the whole flow to 900 s, because
OpenSTA hangs on a generated clock that it cannot trace to its source, and an overrun fails the
bench.

## Results

Run on the ripple sequencer (42 cells, 14 flip-flops), with `signoff run build/check/logic.toml
--only spec,faults -j 2`, a scratch configuration holding the six logic and flow rows of the
specification, both benches and the fault:

| Figure | Value |
|---|---|
| logic.failures (RTL and netlist) | 0 |
| logic.checks | 2,677,096 |
| logic.reset_unknowns | 0 |
| flow.route_violations | 0 |
| flow.setup_slack_ns | 999.61 at the slow corner (the Q to ON bound) |
| flow.hold_slack_ns | 0.123 at the fast corner (0.291 at the slow one) |
| flow wall and CPU time | 57 to 65 s and 66 to 76 CPU-s on two threads |

The counter that it replaces (58 cells) went through the same flow with no routing violations,
999.62 ns of setup slack and 0.117 ns of hold slack.

The planted fault run_before_p2 makes the gate that drives MC read idle on both inputs, so MC and
RUN no longer wait for P2. It gives 8,217 failures (2,739 on the RTL and 5,478 on the netlist),
all from the order checks.

## Limits

The simulations have no delays, so an ordering gate that is bypassed shows only where Icarus
happens to evaluate the gates out of order. RUN taken ahead of P2 is caught, but P2 taken from the
P1 register alone (so that P1 and P2 overlap by a gate delay) passes here. The transistor-level
benches print the P1-to-P2 gap.

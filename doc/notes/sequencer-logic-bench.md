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

The model reads DIV8 at count 0. The current RTL passes DIV8 through two flip-flops ahead of that
read, but an implementation that counts the count-0 register as the second stage reads it one
clock later. Both keep DIV8 synchronised, so the testbench runs two models that differ only in
this and requires the DUT to follow one of them throughout. It prints which one.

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
| false paths from DIV8 and VD | both are synchronised by two flip-flops |
| 1000 ns from Q to ON | Q comes from the window latch, with no relation to CLK |

The script reads the routing violations and the worst setup and hold slack from the flow's
metrics, and fails when a metric is missing or is no number, when the final report did not read
both corners, or when check_setup reports a register with no clock.

## Results

Run on the current RTL (58 cells):

| Figure | Value |
|---|---|
| logic.failures (RTL and netlist) | 0 |
| logic.checks | 2,680,124 |
| logic.reset_unknowns | 0 |
| flow.route_violations | 0 |
| flow.setup_slack_ns | 999.62 (the Q to ON bound) |
| flow.hold_slack_ns | 0.117 |
| flow wall and CPU time | 45 s and 55 CPU-s on two threads |

The planted fault run_before_p2 (RUN taken from the MC register) gives 10,964 failures, all from
the order checks: RUN rises at the clock edge while P2 is still low.

## Limits

The simulations have no delays, so an ordering gate that is bypassed shows only where Icarus
happens to evaluate the gates out of order. RUN taken ahead of P2 is caught, but P2 taken from the
P1 register alone (so that P1 and P2 overlap by a gate delay) passes here. The transistor-level
benches print the P1-to-P2 gap.

A ripple counter clocks its stages from flip-flop outputs, which the constraints do not declare
as clocks, so the flow script stops on the unclocked registers. A generated clock on a divider
stage's output made OpenSTA's report_checks hang in a test run here, so such a counter needs its
clocks defined on a gate after each stage.

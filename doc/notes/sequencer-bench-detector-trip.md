# Sequencer bench stopping at the detector's trip

The sequencer bench takes VD from the detector and its bias on a 10 V/s supply ramp. Its first
version stopped with "Timestep too small" at the rising trip near 70.3 ms, at fast_hot and
V_OC 1.3 V, as the detector bench once did (detector-trip-timestep.md).

| Attempt | Result at fast_hot, V_OC 1.3 V |
|---|---|
| breakpoints every 5 us from 0.5 to 0.7 V of supply | stopped at the trip |
| and abstol 1e-14, chgtol 1e-18 (the detector bench's) | through the trip, but over 20 CPU-min for the first 70 ms, stopped by hand |
| breakpoints every 5 us and abstol 1e-14 alone | rounds 1 and 4 ran; with a CLK edge 2 us after or before VD, rounds 2 and 3 stopped at the trip |
| breakpoints every 1 us, CLK edges 1 ms after and before VD | every round ran, 9.8 CPU-min |

The kept version also ran every round at tt and 1.1 V (11.0 CPU-min). At slow_cold and
V_OC 0.9 V the round with the CLK edge 1 ms ahead of VD still stopped at the trip (70.38 ms),
while the other three rounds gave mc_clocks_first = 10, mc_clocks = 5 and run_before_p2 = 0
(8.8 CPU-min). The trip is a fold that one step can fail to cross, and which step falls on it
depends on the whole step history, so a clock phase that runs at one corner can stop at another.

## Where it stands

The slow-ramp deck stopped at slow_cold again in a `signoff sim` of commit d354a65, and at the
crossings slow_cold_low, fast_hot_wcs and slow_cold_bcs of `make crossings` on commit 30460d3.
Because the rows sequencer_first_mc, sequencer_mc and sequencer_run_order were met before, the
deck that drives VD from a kit inverter with a 1 ns edge is back as benches/sequencer.spice and
keeps them (10, 5 and 0 at all three corners with the 42-cell sequencer, `signoff sim` of
commit 3974ac7). The slow-ramp deck stays in as benches/sequencer_release.spice with rows of its
own (release_first_mc, release_mc, release_run_order), which are met at tt and fast_hot and
listed in signoff/pending for slow_cold.

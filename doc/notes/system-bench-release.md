# System bench counting samples from the dark start

The system bench finds the samples as falls of P1 through half the supply. The run starts from
rest (uic) with the cell dark, so for the first microseconds VDD, P1 and half are all a few
microvolts and the crossing test fires on their numerical noise. In a run that stopped at the
trip, t_sample1 came out at 3.1 us and t_mcfall1 at 3.9 us, and every figure of the bench was
taken from those times (vcell_err_pct read -99.9998 %).

The system and start-up benches now count the samples from the first rise of VD through 0.3 V
(t_release), which is the detector releasing the sequencer near 0.6 V. No real sample can come before it, because VD low
holds the sequencer in reset.

In the start-up bench the same fault would have given a first_sample_periods just below zero,
which reads as a start-up that is too fast rather than as a failed measurement.

# Storage current after the light goes off

## The case

The light goes off as MC starts, with V_OC 1.3 V and the storage at 0.6 V. The lights_off bench
(benches/lights_off.py) runs the whole circuit from a dark cell like the system bench, and
switches the photocurrent off with a 1 ms edge as the first MC period starts. MC is held high
through reset, so that period starts at the clock edge where the counter leaves reset. The
runner cannot change a segment that has already run, so the light goes off at the start of the
next segment, 50 us after that edge. The cell is then at 0.96 V at tt and slow_cold and still
rising. At fast_hot the counter left reset one clock earlier, at 0.76 V. Which edge releases the
counter follows the step history at VD's release, as in sequencer-div8-release.md (a tt run with
20 us steps released it at 0.08 s, the committed settings at 0.10 s), so the bench takes the
edge from the run itself.

At tt the run goes like this. The dark cell falls through the ten MC clocks to 0.80 V, P1
samples it, and VH lands at 0.555 V, below the storage. Q is set and RUN rises, so SW2 dumps the
cell into the storage (196 nC in about 3 ms) until the reverse comparator pulls FWD low 6 mV above
the storage. From there EN stays low. The cell falls below the storage 232 ms after the light
went off, with Q and RUN still high, then the next period's five MC clocks and its sample
follow. The second sample comes from a cell at 0.56 V, under the supply range, and VH lands
at 0.42 V, still below the cell, so ON rises again.

drain_na is the mean current from the storage into the VSTO pin, read in a 0 V source in the
storage lead (benches/lights_off_fixture.spice). It is averaged from the time the cell first
falls below the storage to 20 ms after the next share, or to 20 ms after VD falls if that comes
first. The window of about 208 ms holds both ways in which the switches are off while the logic
still runs: ON high with FWD low (102 to 108 ms), and the MC clocks with SW1 open and ON low. The
row lights_off holds it to 1 nA, the limit of sw2_reverse.

We start from the first MC after a dark start because the run then reaches the case in about
0.1 s of cheap start-up. The MC of a tracking period would come only after about 220 ms of
tracking, which costs 6 to 11 CPU-s per simulated ms (system-run-cost.md). The first sample
then comes from a cell that has been dark for 200 ms instead of 100 ms, so VH lands a little
lower than in the tracking case.

The run stops before VD falls at tt and slow_cold, where the cell needs about 0.3 s more to
reach the detector's falling trip. After VD falls, MC is high and RUN low, which drives both
switches exactly as the MC clocks inside the window do. The state with the drivers unpowered,
at a cell of 0.3 V, is what the pswitch bench measures for sw2_reverse.

Steps are limited to 100 us, where the system bench uses 20 us. Restarted from two accepted
states of a tt run with 20 us steps, the dump and 100 ms below the storage gave the same storage
current within 0.2% and the same cell voltage within 0.13 mV with 100 us steps, for about 60% of
the CPU time.

## Results

`signoff sim signoff/magvoc.toml lights_off --corner X --at vdd=1.3 --at vsto=0.6`, every block
on the schematic except the extracted sampler:

| Corner | drain_na | drain_pc | window_ms | below_ms | sample_v | vh_v | cpu_min | restarts |
|---|---|---|---|---|---|---|---|---|
| tt | 0.671 | 140 | 208 | 232 | 0.803 | 0.555 | 4.12 | 2 |
| slow_cold | 0.317 | 66 | 208 | 232 | 0.807 | 0.563 | 4.48 | 15 |
| fast_hot | 6.94 | 1446 | 208 | 218 | 0.652 | 0.451 | 3.28 | 6 |

At fast_hot the controller draws more from the dark cell, so the cell falls to 0.65 V before the
sample, and VD falls at 0.486 s, inside the window.

## What failed

At fast_hot 6.94 nA flows from the storage into the controller against 1 nA. SW2 is off the
whole time: at every corner FWD falls as the dump ends, 5 to 8 mV above the storage, and stays
low. The current grows with the reverse voltage, from 2.4 nA with the cell 1 mV below the storage to 8.7 nA at
85 mV below, which is the channel leakage of SW2 with its gate and well at VSTO, as in
pswitch-reverse-leakage.md. At tt about 0.54 nA already flows while the cell is still 6 mV
above the storage with SW2 off, and it rises only to 0.72 nA at 40 mV below.

## Status

Open at fast_hot and listed in signoff/pending as magvoc:spec:lights_off. The remedies are those
of sw2_reverse, which is open after three recorded attempts.

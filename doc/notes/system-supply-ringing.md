# Trapezoidal ringing in the controller current

In the whole-circuit runs the current through vctl, which is the controller's supply current and
the source of ictl_na, changes sign from one time point to the next. This is the trapezoidal
rule's undamped ringing on stiff nodes. It is small at first and grows as the run goes on. In the
detector-and-sequencer deck (benches/repro/trip_abort.spice with rshunt 1e13 so that it passes
the trip) the half swing is about 2 nA at 15 ms, 50 nA at 65 ms and 260 nA at 145 ms, around a
mean of about 30 nA. The system deck with rshunt 1e12 shows the same (230 nA at 145 ms). The
specification's controller current is 200 nA, so an average over such a waveform is not a
measurement we can trust.

With xmu 0.49, which adds a little damping to the trapezoidal rule, the swing is below 1 nA for
the whole run. The whole-circuit benches should use it once they run to completion. It is not
set in the benches yet, because on its own it only moves the system bench's stop from 62.105 ms
to 62.184 ms and no completed run exists to check the figures against.

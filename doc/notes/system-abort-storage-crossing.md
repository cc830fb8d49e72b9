# Whole circuit stopping where the cell passes the storage

With the sequencer's outputs held at their reset levels (MC high, ON low), the whole circuit
stops at 47.637 ms. VCELL is at 0.459 V, 9 mV above VSTO, and the power switch's reverse
comparator output B is falling (0.43 V at 45 ms, 0.35 V at the last accepted point) on steps of
200 us. When B falls FWD rises and the well switch moves WELL from VSTO to VCELL, so two
regenerative stages flip within the next step.

The power switch with only the bias, with MC and ON from kit inverters, runs through the same
crossing to 60 ms. We did not find a smaller deck that fails, so the smallest reproduction is the
whole circuit without the sequencer. It is a diagnostic only, because it ties MC, P1, P2, RUN and
ON to the rails through 0 V sources.

| change to that deck | result |
|---|---|
| none | stops at 47.637 ms |
| xmu 0.49 | runs to 200 ms |
| trtol 1 | runs to 200 ms |
| rshunt 1e12 | runs to 200 ms |
| 1 Tohm from every power switch node to VSS | stops at 47.638 ms |
| gmin 1e-10 | stops at 47.637 ms |
| cshunt 0.1 fF | passes, stops at the trip (62.085 ms) |

The comparator and the well switch are doing what they should. As at the detector trip, the
failure is one long step over a fold followed by a run that cannot recover (system-abort-nan.md),
and settings that pass this event fail at the next one.

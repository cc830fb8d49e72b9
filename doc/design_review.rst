Design review
=============

The plan was reviewed once before any circuit existed, by reviewers who had only the
specification and the plan. Each finding below was shown with a concrete case, and the plan was
changed to fix it. A second set of cases from a reading of the plan and the specification
follows as C1, the findings of a reading of the first cut follow as D1 to D8, and those of a
reading after the corners and the drawn sampler as E1 to E7. The last
column names the bench, row or run that covers the finding and what it gave in the CI run of
this commit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - slow_cold, V_OC 1.3 V, VSTO 0.6 V: with SW2 at 20 uA the cell takes 27 to 30 ms to fall
       from V_OC to the window after MC, which adds 2.5% to the mean
     - serious
     - SW2 limits its own current to 50 to 200 uA, so the fall takes 10 ms or less
     - pswitch bench rows sw2_sat and sw2_low, met at every corner with ISW from the bias
       block (57.0 to 179.6 uA, 35.0 uA at 20 mV at slow_cold); system bench figure fall_ms (row fall_after_mc): 3.21 to 6.25 ms at tt and slow_cold
       in the CI run of commit 0a99215, 2.11 ms at fast_hot, V_OC 1.3 V (``signoff sim`` of
       commit 54f2bac)
   * - R2
     - RUN rose when MC fell, before P2, so the comparators read the unshared plate and the
       cell waited near V_OC (+1.9% in divide-by-8)
     - serious
     - P1 falls, P2 rises, then MC falls and RUN rises; SW2 conducts only while Q, RUN and P2
     - rtl/sequencer.sv orders the gates; sequencer bench run_before_p2 is 0 at every corner; system bench p1p2_gap_us under
       1 ns where the runs end
   * - R3
     - slow_cold, V_OC 0.9 V: S2 with minimum-width long devices takes 22 to 190 ms to share
     - serious
     - S2 is sized to conduct (5/0.5 um or more)
     - sampler bench figure share_settle_us (row share_settle): 492 us at slow_cold, V_OC
       0.9 V, with S2 at 10/0.5 um, on the real load (CI run of commit 4c3d5f3)
   * - R4
     - fast_hot, V_OC 1.3 V, dark start: the first sample after the detector's release came
       from a cell 2.6 to 7% low
     - serious
     - VD passes two flip-flops, and the first MC after a reset lasts ten clocks
     - rtl/sequencer.sv (ten MC clocks, checked in an Icarus run of the RTL and of the
       synthesised netlist); on transistors the sequencer bench gives 10 at every corner and at
       0.6 V (row sequencer_first_mc); system and startup first_vh_err_pct, read once the cell is in the window, -0.004 to
       -0.044 % at tt and slow_cold (CI run of commit 0a99215) and -0.49 % at fast_hot, V_OC
       1.3 V (``signoff sim`` of commit 54f2bac)
   * - R5
     - symmetric comparator hysteresis put the rising trip over 0.64 V at 70 C, or the falling
       trip above the tracking floor at fast_hot, V_OC 0.9 V
     - serious
     - the hysteresis is in the divider (tap 1/6 to about 1/5.2), falling trip 0.87 of the
       rising one; bias ready by 0.50 V
     - detector bench: rise 0.584 to 0.614 V, fall 0.502 to 0.529 V, hysteresis 80.0 mV or
       more and no glitches in all 90 mismatch runs; bias_startup 0.487
       V at worst; system vcell_min_v 0.618 V or more and no VD falls where the runs end
   * - R6
     - DIV8 used unsynchronised could load a count that gives P1 with one clock of MC or less
     - minor
     - DIV8 passes two flip-flops and takes effect at count 0
     - rtl/sequencer.sv; the self-checking logic bench that toggles DIV8 at every count is not
       built yet (pending)
   * - R7
     - the HV input pair at W/L 100 left 90 mV of tail at slow_cold, V_OC 0.9 V
     - minor
     - W/L of 300 or more, gate capacitance counted in the plate budget
     - wcmp bench figure tail_mv (row wcmp_tail): 108 mV at slow_cold, VDD 0.60 V
   * - R8
     - the V_M,ref budget's arithmetic for the cell load and the capacitor mismatch was off
     - minor
     - budget corrected
     - sampler bench on the real controller at fast_hot, V_OC 1.3 V: -0.497 %, with 195 nA of
       real load on the open cell (CI run of commit 4c3d5f3)
   * - R9
     - the hold-leakage bound ignored the undershoot and cap_bcs
     - minor
     - budget corrected to 141 fA
     - sampler_leak bench, three points, row hold_leakage: 68.2 fA at fast_hot, V_OC 1.3 V
   * - R10
     - the stretch row of 98% tracking efficiency cannot be met with the bench's cell
     - minor
     - none; the row stays printed and unmet
     - the model, not built yet (pending)
   * - R11
     - the long whole-circuit runs queued behind about 165 short ones
     - minor
     - the limits file lists the whole-circuit rows first
     - signoff run order
   * - C1
     - V_OC 1.3 V, VSTO 0.6 V, the light goes off as MC starts: VH lands at 0.57 V, SW2 stays
       on and the storage feeds the dark cell
     - serious
     - SW2 conducts only while VCELL is above VSTO, by a nanoampere comparison that overrides Q
     - pswitch bench figure reverse_na (row sw2_reverse): met at tt and slow_cold, 8.48 nA at
       fast_hot (open, see D4); the whole-circuit lights-off bench (row lights_off) gives
       0.666 nA at tt, 0.318 nA at slow_cold and 6.91 nA at fast_hot (CI run of commit 4c3d5f3), the dump into the storage
       ending as the reverse comparator takes SW2 off (doc/notes/system-lights-off.md, listed)
   * - D1
     - SW2's limit follows the bias current, but the power switch bench feeds ISW from an
       ideal 10 nA and puts only 0.3 V across SW2; with the real 18.7 nA at fast_hot SW2 would
       carry about 280 uA
     - serious
     - the bench is to take ISW from the bias block at the real operating points, and the
       limit is to be set for the real bias spread
     - the power switch bench takes ISW from the bias block (6.9 nA at slow_cold, 18.6 nA at
       fast_hot) and measures SW2 at 0.3 V across, at V_OC 1.3 V with the storage at 0.3 V and
       at V_OC 0.9 V with the storage at 0.6 V; SW2 is 60 um with a 1:1 gate sink, and its gate
       goes to VSS within about 50 mV of the storage (doc/notes/pswitch-bias-spread.md).
       ``signoff sim signoff/magvoc.toml pswitch --corner X`` gives sw2_sat 57.0 to 67.8 uA at
       slow_cold, 91.5 to 99.3 uA at tt, 170.1 to 179.6 uA at fast_hot, and sw2_low 35.0 uA at
       slow_cold, 46.4 uA at tt, 57.7 uA at fast_hot; with this switch the whole circuit gives
       fall_after_mc 1.64 to 6.24 ms and tracking_floor 0.616 V or more at every point (CI run
       of commit 7691a7d)
   * - D2
     - CMP_L's boost follows Q, which stays set through the open-load clocks, so the boost is
       on for about a third of a period
     - serious
     - the boost follows ON (Q and RUN), so CMP_L is boosted only while SW2 conducts
       (spice/magvoc.spice)
     - the system bench puts an ammeter in each comparator's supply and prints their mean
       current over the second period (comparators_na): 14.6 to 17.3 nA at tt, 11.7 and
       14.5 nA at slow_cold, 30.9 and 39.7 nA at fast_hot; controller_current 83.6 nA at tt,
       V_OC 1.3 V (CI run of commit 7691a7d), and 74.1 nA at V_OC 1.1 V against 95.7 nA
       before the change
   * - D3
     - the sampler bench loads the cell with ideal stand-ins for the controller
     - serious
     - the sampler bench (benches/sampler_load.py) runs spice/magvoc.spice on the cell with only
       the sequencer replaced by timed levels through kit gates, in segments restarted from the
       last accepted point, and SW2 pulls the cell back into the window after the sample
       (doc/notes/sampler-real-load.md)
     - rows vmref_accuracy and vmref_mismatch from that bench, ``signoff sim
       signoff/magvoc.toml sampler`` at commit b202d33 on the extracted sampler. At the three
       corners vmref_err_pct is -0.034 to -0.497 %, worst at fast_hot, V_OC 1.3 V, against
       -0.315 to -0.692 % with the stand-ins. All 60 mismatch samples at tt run to their end,
       with -0.380 % at worst. The open cell carries 46 to 195 nA of real load against the
       250 nA sink (285 to 332 nA in all) of the first bench
   * - D4
     - the storage drains into a dark cell through SW2 alone (10.2 nA at fast_hot)
     - serious
     - both switches held off from the well, or a blocking device added
     - open after three recorded attempts (doc/notes/pswitch-reverse-leakage.md): SW1 is
       now held off from the well in reverse and SW2 narrowed to 60 um, and
       ``signoff sim signoff/magvoc.toml pswitch --corner fast_hot`` gives sw2_reverse
       8.48 nA at fast_hot against 1 nA (0.74 nA at tt, 0.32 nA at slow_cold), listed; with
       the light going off as MC starts (V_OC 1.3 V, VSTO 0.6 V) the whole circuit gives
       lights_off 0.666 nA at tt, 0.318 nA at slow_cold and 6.91 nA at fast_hot against 1 nA
       in the CI run of commit 4c3d5f3
       (``signoff sim signoff/magvoc.toml lights_off --corner X --at vdd=1.3 --at vsto=0.6``,
       doc/notes/system-lights-off.md), listed
   * - D5
     - the whole circuit could not be simulated through its run: one diverged Newton
       iteration over a fold leaves NaN for every retry
     - serious
     - benches/restart.py restarts each run from its last accepted point, with short steps
       after a NaN, every rising clock edge run with gear, a logic watch (flip-flops, counter,
       latch) and a flat netlist that makes a restart about three times cheaper
       (doc/notes/system-run-cost.md, system-count-skip-1v3.md, system-newton-wrong-state.md);
       the DIV8 synchroniser lost its reset (doc/notes/sequencer-div8-release.md)
     - CI run of commit 4c3d5f3: six of the eight whole-circuit runs end with figures, every
       whole-circuit row met where they do (mean cell voltage -0.552 to +0.752 %, function_tt
       +0.442 %, startup 0.809 periods); two stopped on a restart that the logic watch kept
       rejecting, mended in commit 4334e4a and run again with ``signoff sim``, where every
       whole-circuit row is met (mean cell voltage -0.186 % at fast_hot, V_OC 0.9 V, and
       +0.727 % at slow_cold, V_OC 1.3 V; 
       doc/notes/system-latch-restart.md); each run costs 36.2 to 48.3 CPU-min against 20
       (run_cost, listed after three recorded attempts); VH's drift over each hold is now fitted at the releases of
       CMP_H, because VH follows the cell by 0.4 to 0.65% and the earlier endpoints were 110 to
       350 mV of cell apart; in the CI run of commit 4c3d5f3 it is -9.1 to -16.0 fA at
       tt and slow_cold, against under 1.1 fA from sampler_leak, and -4.3 to -3.9 fA at
       fast_hot, V_OC 1.3 V, inside sampler_leak's range over the window (doc/notes/system-vh-drift.md; the tt and
       slow_cold disagreement is listed as review_d5_droop)
   * - D6
     - mismatch samples that stop were dropped from the rows' evidence
     - serious
     - every sample is to run to its end, none replaced
     - ``signoff sim signoff/magvoc.toml detector`` runs all 90 samples through with the
       detector's estimated wire loads (10 fF on the tap, 5 fF on OUT1, Y and VDB) and steps
       of up to 10 us (doc/notes/detector-trip-timestep.md): rise 0.584 to 0.614 V,
       hysteresis 80.0 mV or more, fall 0.529 V at most, no glitches (rows met);
       in the CI run of commit 4c3d5f3 all 90 detector runs and all 60 runs of the real-load
       sampler bench (extracted sampler) ended, with vmref_mismatch -0.380 % at worst (rows
       met)
   * - D7
     - share_settle_ms read 0.0037 at fast_hot and was taken for a figure without its prefix
     - minor
     - the sampler bench prints share_settle_us, listed in the bench's as_printed because the
       share settles in under 1 us at fast_hot, V_OC 1.3 V
     - row share_settle: 492 us at slow_cold, V_OC 0.9 V, 0.67 us at fast_hot (CI run of commit
       4c3d5f3, extracted sampler, real load)
   * - D8
     - the README's CI time was not what a clean clone takes
     - minor
     - the README gives the time of a clean-clone run of .ci/run with an empty HOME
     - README, Running it: 72 minutes of wall time for a clean clone of commit 4c3d5f3, which
       ended SIGNOFF FAIL on two whole-circuit runs (doc/notes/system-latch-restart.md); the
       final commit has not had a clean-clone run
   * - E1
     - the V_M,ref bench replaced the synthesised sequencer (313.8 nA at fast_hot, V_OC 1.3 V)
       with eight cells drawing 17.4 nA, so vmref_accuracy at fast_hot read -0.497 % where the
       chip sits near -0.9 %
     - serious
     - the sampler bench puts the synthesised sequencer's cells on the cell, held in its
       open-load state, beside every other block (doc/notes/sampler-sequencer-load.md); the
       sequencer became a 42-cell ripple counter, which cuts its leakage at fast_hot by 18 %
       only (doc/notes/sequencer-leakage.md); the system bench prints vh_err_pct after every
       sample
     - sampler bench: -0.932 % at fast_hot, V_OC 1.3 V with the 58-cell sequencer (commit
       c87bafb) and -0.816 % with the 42-cell one, vmref_mismatch -0.392 % at worst (CI run of
       commit 0a99215); whole circuit with the 42-cell one: vh_err_pct -0.850 % at fast_hot, V_OC
       1.3 V (``signoff sim`` of commit 0272ac9), -0.03 to -0.35 % at tt and slow_cold (CI run of
       commit 0a99215); the margin and the controller's 369 nA at fast_hot are listed
       (vmref_margin_fast_hot, controller_current_fast_hot)
   * - E2
     - signoff/sampler.toml and the V_M,ref crossings still used the deck with an ideal sink,
       ideal tails and a behavioural SW2
     - serious
     - signoff/sampler.toml runs the real-load sampler bench, which takes the blocks it does not
       list from their schematics; benches/sampler.spice is gone
     - ``signoff run signoff/sampler.toml``: SIGNOFF PASS on commit c87bafb (-0.932 % worst);
       ``make crossings`` on commit 30460d3: every V_M,ref case met on the real load
       (doc/crossings.md)
   * - E3
     - the sequencer bench drove VD with a 1 ns edge, controller_current missed the power
       switch's draw from VCELL, and first_vh_err_pct was read at a fixed 5 ms after MC
     - minor
     - a slow-ramp release bench with VD from the detector at several clock phases
       (benches/sequencer_release.spice); ictl_na is the cell node's current less the
       storage's; the first held value is read at CMP_H's first release
     - release_* rows: met at tt and fast_hot, the run stops at the detector's trip at
       slow_cold (listed, doc/notes/sequencer-bench-detector-trip.md); controller_current
       81.3 nA at tt, V_OC 1.3 V (CI run of commit 0a99215)
   * - E4
     - the VD synchroniser's first flip-flop took VD on both D and its reset
     - minor
     - D from a tie-high; the logic watch rejects a flip-flop that rises away from a clock edge
       (doc/notes/sequencer-vd-release-step.md)
     - lights_off at tt and fast_hot releases at 0.10 s, two edges after VD (``signoff sim``
       of commit 54f2bac); the logic bench releases reset at every clock phase (0 failures)
   * - E5
     - ``make setup`` installed with pip into whatever python3 came first, which Debian's
       refuses
     - minor
     - a virtual environment under build/venv, used by the Makefile, every command bench and
       .ci/run, which installs python3-venv
     - the clean-clone CI run of commit 0a99215 with an empty HOME
   * - E6
     - documents gave figures of earlier runs
     - minor
     - the README, doc/sampler_layout.md, doc/datasheet.md and this table name the run behind
       each figure
     - this table and the README
   * - E7
     - the bench cell's photocurrent PWL started at -1 s, so a segment after 1.001 s got
       non-increasing time points
     - minor
     - the PWL starts at -1000 s
     - tests/test_pv_cell.py: a segment started at 1.2 s carries the same photocurrent as one
       started at 0.3 s

# Sequencer leaving reset one clock early

In the whole-circuit run at fast_hot and V_OC 1.3 V of commit 0272ac9, VD rose at 62.93 ms and
the counter left reset at the 80 ms edge instead of the 100 ms edge, so VD had passed only one
flip-flop. The first VD flip-flop already loads a tie-high, so D could not pass through. In the
waveform a single 12.5 us step, the first of a segment restarted at the detector's trip, took VD
from 0 to VDD and vd_sync_0 from 0 to 1 together. An isolated sg13g2_dfrbpq_1 with D high keeps
Q low when its reset is released, at tt and at ff and 70 C, with CLK high or low and with a
1 ns or a 100 us release.

The logic watch in benches/system.py let the step through, because it excused every change of
a flip-flop while VD was low in either row. The watch now rejects any rise of a flip-flop away
from a rising CLK edge, VD low or not, because a reset can only clear. The lights_off bench at
tt and V_OC 1.3 V, which had released at 0.08 s, rejected that step once (segment 6, reason
flip-flop), ran it again and released at 0.10 s, two edges after VD. Its drain_na stayed at
0.666 nA, and its sample_v went from 0.706 V to 0.804 V, because the first MC now starts one
clock later on a higher cell.

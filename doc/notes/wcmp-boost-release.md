# CMP_L output falling back when the boost is released

CMP_L clears Q, and Q is also its own BOOST. When it fired, the tail current dropped from about
40 nA to 5 nA, the tail node stepped up by 70 mV and pulled the first-stage output back across
the second stage's threshold. With the cell node only a few millivolts under VH, the
unboosted comparator had not decided yet, so OUT fell back after a runt of about 1 us and rose
again 20 to 40 us later. Which of the two edges a run reported depended on the time step.

The second-stage sink is now split, and the larger part is switched off through Z while OUT is
high. The stage then needs four times less pull-up current to hold its state, which carries it
through the boost release (about 1 mV of input hysteresis unboosted). The switching point while
OUT is low is unchanged.

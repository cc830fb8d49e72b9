* sampler on the real controller: the timing of the sample from timed levels, and the controller

* The level sources are in the fixture, outside the flattened netlist, so their nodes are global.
.global mc_level p1_level p2_level

* Each level reaches the controller through 10 kohm and two kit inverters on the cell supply.
* RUN and ON come from the same gates as in the synthesised sequencer.
.subckt sequencer_timing CLK DIV8 VD Q MC P1 P2 RUN ON VDD VSS
rmc mc_level mc_in 10k
xwire_mc mc_in VSS cparasitic c=10f
xmca mc_mid mc_in VDD VSS sg13g2_inv_1
xmcb MC mc_mid VDD VSS sg13g2_inv_1
rp1 p1_level p1_in 10k
xwire_p1 p1_in VSS cparasitic c=10f
xp1a p1_mid p1_in VDD VSS sg13g2_inv_1
xp1b P1 p1_mid VDD VSS sg13g2_inv_1
rp2 p2_level p2_in 10k
xwire_p2 p2_in VSS cparasitic c=10f
xp2a p2_mid p2_in VDD VSS sg13g2_inv_1
xp2b P2 p2_mid VDD VSS sg13g2_inv_1
xrun RUN MC VDD VSS sg13g2_inv_1
xon ON Q RUN VDD VSS sg13g2_and2_1
.ends sequencer_timing

xdut vcell vdd vsto 0 0 vref 0 magvoc

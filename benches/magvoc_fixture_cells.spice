* magvoc in its application: the kit cells of the fixture and the controller
* The edges at the flip-flops must stay near a nanosecond: a slow edge lets the kit flip-flops
* race through both latches.

* clock buffer on the cell node
xclock clk clockin vdd 0 sg13g2_inv_1

* divide-by-8 held high by a kit inverter with its input at VSS
xdiv8 div8 0 vdd 0 sg13g2_inv_1

xdut vcell_switch vdd vsto_pin 0 clk vref div8 magvoc

* magvoc in its application: the kit cells of the fixture, and the controller on the storage ammeter

* clock buffer on the cell node
xclock clk clockin vdd 0 sg13g2_inv_1

* divide-by-8 held high by a kit inverter with its input at VSS
xdiv8 div8 0 vdd 0 sg13g2_inv_1

xdut vcell vdd vstopin 0 clk vref div8 magvoc

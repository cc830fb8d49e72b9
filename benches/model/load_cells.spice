* model load: CLK held low and DIV8 high by kit inverters, so the sequencer stays in its
* open-load state once VD has released it

xclock clk vdd vdd 0 sg13g2_inv_1
xdiv8 div8 0 vdd 0 sg13g2_inv_1

xdut vcell vdd vsto 0 clk vref div8 magvoc

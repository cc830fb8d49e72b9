* small, written from netlist_small.v
.subckt small CLK A B Y Z VDD VSS
X_1_ Z A B VDD VSS cell_nand2
X_2_ state_next_0 Z VDD VSS cell_inv
Xu_reg_0_ state_0 CLK state_next_0 A VDD VSS cell_dff
X_3_ Y state_0 VDD VSS cell_inv
.ends small

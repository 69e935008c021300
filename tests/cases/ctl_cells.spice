.subckt t_inv Y A VDD VSS
.ends
.subckt t_dff Q CLK D VDD VSS
.ends
.subckt t_buf X A VDD VSS
.ends
.subckt t_latch Q D GATE_N VDD VSS
.ends
.subckt t_and X A B VDD VSS
.ends

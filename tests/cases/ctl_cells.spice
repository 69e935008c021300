.subckt t_inv Y A VDD VSS
.ends
.subckt t_dff Q CLK D VDD VSS
.ends
.subckt t_buf X A VDD VSS
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_tielo L_LO VDD VSS
.ends

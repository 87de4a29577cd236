* ports of sg13g2_xor2_1, as signoff extract writes them
.subckt sg13g2_xor2_1 X A B VDD VSS
.ends

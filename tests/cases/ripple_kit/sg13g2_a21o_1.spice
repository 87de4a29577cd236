* ports of sg13g2_a21o_1, as signoff extract writes them
.subckt sg13g2_a21o_1 X A1 A2 B1 VDD VSS
.ends

* hand-written in the form of an extracted netlist: hapra_maji_1 with capacitors only
.subckt other_inv_1 Y A VDD VSS
.ends other_inv_1
* hapra_maji_1
.subckt hapra_maji_1 Y A B C VDD VSS
Cw0 A B 1.8793e-16
Cw1 Y VSS 1.1621e-16
.ends hapra_maji_1

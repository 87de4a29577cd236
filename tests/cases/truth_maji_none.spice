* hand-written in the form of an extracted netlist: another cell alone
.subckt other_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.7u l=0.13u
.ends other_inv_1

* hand-written in the form of an extracted netlist: hapra_maji_1 without its .ends
.subckt other_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.7u l=0.13u
.ends other_inv_1
* hapra_maji_1
.subckt hapra_maji_1 Y A B C VDD VSS
X0 VSS A n1 VSS sg13_lv_nmos ad=0.133p pd=1.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X1 n1 C Y VSS sg13_lv_nmos ad=0.238p pd=2.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X2 n1 B VSS VSS sg13_lv_nmos ad=0.133p pd=1.08u as=0.238p ps=2.08u w=0.7u l=0.13u pre_layout=0
X3 VDD A p1 VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X4 p2 A VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X5 Y B p2 VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X6 Y B n2 VSS sg13_lv_nmos ad=0.133p pd=1.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X7 p1 C Y VDD
+ sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X8 p1 B VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X9 n2 A VSS VSS sg13_lv_nmos ad=0.133p pd=1.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
Cw0 A B 1.8793e-16
Cw1 Y VSS 1.1621e-16

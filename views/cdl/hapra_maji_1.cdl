* written by gen/cdl.tcl from cells/topology.tcl

.SUBCKT hapra_maji_1 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN2 Y C n1 VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN3 Y B n2 VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN4 n2 A VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MP0 p1 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2 Y C p1 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP3 Y B p2 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4 p2 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
.ENDS

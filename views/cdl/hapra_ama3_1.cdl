* written by gen/cdl.tcl from cells/topology.tcl

.SUBCKT hapra_ama3_1 CO S A B CI VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN2 CON CI n1 VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN3 CON B VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2 CON CI p1 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP3 CON B p2 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4 p2 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN8 SN CON VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MP8 SN CON VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN12 S SN VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MP12 S SN VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN13 CO CON VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MP13 CO CON VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
.ENDS

* written by gen/cdl.tcl from cells/topology.tcl

.SUBCKT hapra_mafa_2 CO S A B CI VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
MN0a n1 A VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN0b n1 A VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN0c n1 A VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN1a n1 B VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN1b n1 B VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN1c n1 B VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN2a CON CI n1 VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN2b CON CI n1 VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN2c CON CI n1 VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN3 CON B n2 VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN4 n2 A VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MP0a p1 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP0b p1 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP0c p1 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP1a p1 B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP1b p1 B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP1c p1 B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2a CON CI p1 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2b CON CI p1 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2c CON CI p1 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP3 CON B p2 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4 p2 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN5 n3 A VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN6 n3 B VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN7 n3 CI VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN8 SN CON n3 VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN9 SN B n4 VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN10 n4 CI n5 VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN11 n5 A VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MP5 p3 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP6 p3 B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP7 p3 CI VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP8 SN CON p3 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP9 SN B p4 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP10 p4 CI p5 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP11 p5 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN12a S SN VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN12b S SN VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MP12a S SN VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP12b S SN VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN13a CO CON VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN13b CO CON VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN13c CO CON VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MP13a CO CON VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP13b CO CON VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP13c CO CON VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
.ENDS

* ports of the hapra cells that the ripple tests name, as signoff extract writes them
.subckt hapra_mafa_1 CO S A B CI VDD VSS
.ends
.subckt hapra_ama2_1 CO S A B CI VDD VSS
.ends
.subckt hapra_ama1_1 CO S A B CI VDD VSS
.ends
.subckt hapra_ama3_1 CO S A B CI VDD VSS
.ends
.subckt hapra_ama4_1 CO S A B CI VDD VSS
.ends
.subckt hapra_maji_1 Y A B C VDD VSS
.ends

# hapra_maji_1 with no devices
set ports(hapra_maji_1) {Y A B C VDD VSS}
set inputs(hapra_maji_1) {A B C}
set devices(hapra_maji_1) {}
set cells {hapra_maji_1}

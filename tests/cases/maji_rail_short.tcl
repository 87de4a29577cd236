# hapra_maji_1 with MN5 from p1 to n1: A = 1, B = 0 shorts VDD to VSS without touching Y
set ports(hapra_maji_1) {Y A B C VDD VSS}
set inputs(hapra_maji_1) {A B C}
set devices(hapra_maji_1) {
    MN0  sg13_lv_nmos n1  A   VSS VSS 0.74 0.13
    MN1  sg13_lv_nmos n1  B   VSS VSS 0.74 0.13
    MN2  sg13_lv_nmos Y   C   n1  VSS 0.74 0.13
    MN5  sg13_lv_nmos p1  A   n1  VSS 0.74 0.13
    MN3  sg13_lv_nmos Y   B   n2  VSS 0.74 0.13
    MN4  sg13_lv_nmos n2  A   VSS VSS 0.74 0.13
    MP0  sg13_lv_pmos p1  A   VDD VDD 1.12 0.13
    MP1  sg13_lv_pmos p1  B   VDD VDD 1.12 0.13
    MP2  sg13_lv_pmos Y   C   p1  VDD 1.12 0.13
    MP3  sg13_lv_pmos Y   B   p2  VDD 1.12 0.13
    MP4  sg13_lv_pmos p2  A   VDD VDD 1.12 0.13
}
set cells {hapra_maji_1}

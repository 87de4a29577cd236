# device table: name type drain gate source bulk W L (um)
# carry stage of the mirror adder, CON = !maj(A, B, CI)
set carry_stage {
    MN0  sg13_lv_nmos n1  A   VSS VSS 0.70 0.13
    MN1  sg13_lv_nmos n1  B   VSS VSS 0.70 0.13
    MN2  sg13_lv_nmos CON CI  n1  VSS 0.70 0.13
    MN3  sg13_lv_nmos CON B   n2  VSS 0.70 0.13
    MN4  sg13_lv_nmos n2  A   VSS VSS 0.70 0.13
    MP0  sg13_lv_pmos p1  A   VDD VDD 1.00 0.13
    MP1  sg13_lv_pmos p1  B   VDD VDD 1.00 0.13
    MP2  sg13_lv_pmos CON CI  p1  VDD 1.00 0.13
    MP3  sg13_lv_pmos CON B   p2  VDD 1.00 0.13
    MP4  sg13_lv_pmos p2  A   VDD VDD 1.00 0.13
}

# sum stage, SN = !S
set sum_stage {
    MN5  sg13_lv_nmos n3  A   VSS VSS 0.70 0.13
    MN6  sg13_lv_nmos n3  B   VSS VSS 0.70 0.13
    MN7  sg13_lv_nmos n3  CI  VSS VSS 0.70 0.13
    MN8  sg13_lv_nmos SN  CON n3  VSS 0.70 0.13
    MN9  sg13_lv_nmos SN  B   n4  VSS 0.70 0.13
    MN10 sg13_lv_nmos n4  CI  n5  VSS 0.70 0.13
    MN11 sg13_lv_nmos n5  A   VSS VSS 0.70 0.13
    MP5  sg13_lv_pmos p3  A   VDD VDD 1.00 0.13
    MP6  sg13_lv_pmos p3  B   VDD VDD 1.00 0.13
    MP7  sg13_lv_pmos p3  CI  VDD VDD 1.00 0.13
    MP8  sg13_lv_pmos SN  CON p3  VDD 1.00 0.13
    MP9  sg13_lv_pmos SN  B   p4  VDD 1.00 0.13
    MP10 sg13_lv_pmos p4  CI  p5  VDD 1.00 0.13
    MP11 sg13_lv_pmos p5  A   VDD VDD 1.00 0.13
}

# output inverters
set output_stage {
    MN12 sg13_lv_nmos S   SN  VSS VSS 0.70 0.13
    MP12 sg13_lv_pmos S   SN  VDD VDD 1.00 0.13
    MN13 sg13_lv_nmos CO  CON VSS VSS 0.70 0.13
    MP13 sg13_lv_pmos CO  CON VDD VDD 1.00 0.13
}

# ports in the kit's order: outputs, inputs, supplies
set ports(hapra_mafa_1) {CO S A B CI VDD VSS}
set inputs(hapra_mafa_1) {A B CI}
set devices(hapra_mafa_1) [concat $carry_stage $sum_stage $output_stage]

set ports(hapra_maji_1) {Y A B C VDD VSS}
set inputs(hapra_maji_1) {A B C}
set devices(hapra_maji_1) [string map {CON Y CI C} $carry_stage]

# approximation 2: exact carry, S = !CO from CON through two inverters of its own.
# The sum stage keeps only its CON devices, with n3 and p3 joined to the rails
set ports(hapra_ama2_1) {CO S A B CI VDD VSS}
set inputs(hapra_ama2_1) {A B CI}
set devices(hapra_ama2_1) [concat $carry_stage {
    MN8  sg13_lv_nmos SN  CON VSS VSS 0.70 0.13
    MP8  sg13_lv_pmos SN  CON VDD VDD 1.00 0.13
} $output_stage]

# approximation 4: CON = !A from the carry stage's A devices alone, CO = A.
# Sum stage of approximation 1 on that CON: MN5, MN6 and MP5 removed, MP9 and
# MP11 shorted, so that every vector drives SN from exactly one rail
set ports(hapra_ama4_1) {CO S A B CI VDD VSS}
set inputs(hapra_ama4_1) {A B CI}
set devices(hapra_ama4_1) [concat {
    MN0  sg13_lv_nmos CON A   VSS VSS 0.70 0.13
    MP0  sg13_lv_pmos CON A   VDD VDD 1.00 0.13
    MN7  sg13_lv_nmos n3  CI  VSS VSS 0.70 0.13
    MN8  sg13_lv_nmos SN  CON n3  VSS 0.70 0.13
    MN9  sg13_lv_nmos SN  B   n4  VSS 0.70 0.13
    MN10 sg13_lv_nmos n4  CI  n5  VSS 0.70 0.13
    MN11 sg13_lv_nmos n5  A   VSS VSS 0.70 0.13
    MP6  sg13_lv_pmos p3  B   VDD VDD 1.00 0.13
    MP7  sg13_lv_pmos p3  CI  VDD VDD 1.00 0.13
    MP8  sg13_lv_pmos SN  CON p3  VDD 1.00 0.13
    MP10 sg13_lv_pmos SN  CI  VDD VDD 1.00 0.13
} $output_stage]

# approximation 1: CO = B | A & CI from the carry stage less MN1, MN4 (n2 joined to VSS)
# and MP0. The sum stage keeps MN7 alone on n3 and drops MP7, so that SN = !(CI & CON |
# A & B & CI); MP9 and MP11 are shorted, which leaves MP10 pulling SN up whenever CI is 0
set ama1_carry {
    MN0  sg13_lv_nmos n1  A   VSS VSS 0.70 0.13
    MN2  sg13_lv_nmos CON CI  n1  VSS 0.70 0.13
    MN3  sg13_lv_nmos CON B   VSS VSS 0.70 0.13
    MP1  sg13_lv_pmos p1  B   VDD VDD 1.00 0.13
    MP2  sg13_lv_pmos CON CI  p1  VDD 1.00 0.13
    MP3  sg13_lv_pmos CON B   p2  VDD 1.00 0.13
    MP4  sg13_lv_pmos p2  A   VDD VDD 1.00 0.13
}
set ports(hapra_ama1_1) {CO S A B CI VDD VSS}
set inputs(hapra_ama1_1) {A B CI}
set devices(hapra_ama1_1) [concat $ama1_carry {
    MN7  sg13_lv_nmos n3  CI  VSS VSS 0.70 0.13
    MN8  sg13_lv_nmos SN  CON n3  VSS 0.70 0.13
    MN9  sg13_lv_nmos SN  B   n4  VSS 0.70 0.13
    MN10 sg13_lv_nmos n4  CI  n5  VSS 0.70 0.13
    MN11 sg13_lv_nmos n5  A   VSS VSS 0.70 0.13
    MP5  sg13_lv_pmos p3  A   VDD VDD 1.00 0.13
    MP6  sg13_lv_pmos p3  B   VDD VDD 1.00 0.13
    MP8  sg13_lv_pmos SN  CON p3  VDD 1.00 0.13
    MP10 sg13_lv_pmos SN  CI  VDD VDD 1.00 0.13
} $output_stage]

# approximation 3: the carry of approximation 1, and S = !CO from CON through two inverters of its own
set ports(hapra_ama3_1) {CO S A B CI VDD VSS}
set inputs(hapra_ama3_1) {A B CI}
set devices(hapra_ama3_1) [concat $ama1_carry {
    MN8  sg13_lv_nmos SN  CON VSS VSS 0.70 0.13
    MP8  sg13_lv_pmos SN  CON VDD VDD 1.00 0.13
} $output_stage]

# drive 2: the CI branch of the carry stage (the devices that conduct in the propagate
# state) and the CO inverter in three fingers, the S inverter in two
proc fingers {table count args} {
    set rows {}
    foreach {name type drain gate source bulk width length} $table {
        if {$name in $args} {
            foreach letter [lrange {a b c d} 0 [expr {$count - 1}]] {
                lappend rows $name$letter $type $drain $gate $source $bulk $width $length
            }
        } else {
            lappend rows $name $type $drain $gate $source $bulk $width $length
        }
    }
    return $rows
}
set ports(hapra_mafa_2) {CO S A B CI VDD VSS}
set inputs(hapra_mafa_2) {A B CI}
set devices(hapra_mafa_2) [concat \
    [fingers $carry_stage 3 MN0 MN1 MN2 MP0 MP1 MP2] \
    $sum_stage \
    [fingers [fingers $output_stage 2 MN12 MP12] 3 MN13 MP13]]

set cells {hapra_mafa_1 hapra_maji_1 hapra_ama2_1 hapra_ama4_1 hapra_ama1_1 hapra_ama3_1 hapra_mafa_2}

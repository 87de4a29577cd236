# output functions as verilog expressions over the input pins
set function(hapra_mafa_1) {
    CO {(A & B) | (A & CI) | (B & CI)}
    S  {A ^ B ^ CI}
}

set function(hapra_mafa_2) $function(hapra_mafa_1)

set function(hapra_maji_1) {
    Y {~((A & B) | (A & C) | (B & C))}
}

set function(hapra_ama2_1) {
    CO {(A & B) | (A & CI) | (B & CI)}
    S  {~((A & B) | (A & CI) | (B & CI))}
}

set function(hapra_ama4_1) {
    CO {A}
    S  {CI & (~A | B)}
}

set function(hapra_ama1_1) {
    CO {B | (A & CI)}
    S  {CI & ~(A ^ B)}
}

set function(hapra_ama3_1) {
    CO {B | (A & CI)}
    S  {~(B | (A & CI))}
}

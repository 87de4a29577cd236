// written by gen/verilog.tcl from cells/topology.tcl and cells/functions.tcl
`timescale 1ns/1ps

`celldefine
module hapra_mafa_1 (CO, S, A, B, CI);
    output CO, S;
    input A, B, CI;

    assign CO = (A & B) | (A & CI) | (B & CI);
    assign S = A ^ B ^ CI;
endmodule
`endcelldefine

`celldefine
module hapra_maji_1 (Y, A, B, C);
    output Y;
    input A, B, C;

    assign Y = ~((A & B) | (A & C) | (B & C));
endmodule
`endcelldefine

`celldefine
module hapra_ama2_1 (CO, S, A, B, CI);
    output CO, S;
    input A, B, CI;

    assign CO = (A & B) | (A & CI) | (B & CI);
    assign S = ~((A & B) | (A & CI) | (B & CI));
endmodule
`endcelldefine

`celldefine
module hapra_ama4_1 (CO, S, A, B, CI);
    output CO, S;
    input A, B, CI;

    assign CO = A;
    assign S = CI & (~A | B);
endmodule
`endcelldefine

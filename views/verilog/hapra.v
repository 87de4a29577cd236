// written by gen/verilog.tcl from cells/topology.tcl, cells/functions.tcl and the specify delays of build/lib/hapra_tt.lib
`timescale 1ns/1ps

`celldefine
module hapra_mafa_1 (CO, S, A, B, CI);
    output CO, S;
    input A, B, CI;

    assign CO = (A & B) | (A & CI) | (B & CI);
    assign S = A ^ B ^ CI;

    specify
        if ((B == 1'b0 && CI == 1'b1) || (B == 1'b1 && CI == 1'b0)) (A => CO) = (0.118, 0.146);
        if ((A == 1'b0 && CI == 1'b1) || (A == 1'b1 && CI == 1'b0)) (B => CO) = (0.115, 0.150);
        if ((A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)) (CI => CO) = (0.104, 0.130);
        if ((B == 1'b0 && CI == 1'b0) || (B == 1'b1 && CI == 1'b1)) (A => S) = (0.138, 0.179);
        if ((B == 1'b0 && CI == 1'b1) || (B == 1'b1 && CI == 1'b0)) (A => S) = (0.219, 0.199);
        if ((A == 1'b0 && CI == 1'b0) || (A == 1'b1 && CI == 1'b1)) (B => S) = (0.132, 0.176);
        if ((A == 1'b0 && CI == 1'b1) || (A == 1'b1 && CI == 1'b0)) (B => S) = (0.223, 0.204);
        if ((A == 1'b0 && B == 1'b0) || (A == 1'b1 && B == 1'b1)) (CI => S) = (0.130, 0.170);
        if ((A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)) (CI => S) = (0.209, 0.191);
    endspecify
endmodule
`endcelldefine

`celldefine
module hapra_maji_1 (Y, A, B, C);
    output Y;
    input A, B, C;

    assign Y = ~((A & B) | (A & C) | (B & C));

    specify
        if ((B == 1'b0 && C == 1'b1) || (B == 1'b1 && C == 1'b0)) (A => Y) = (0.087, 0.062);
        if ((A == 1'b0 && C == 1'b1) || (A == 1'b1 && C == 1'b0)) (B => Y) = (0.089, 0.063);
        if ((A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)) (C => Y) = (0.078, 0.056);
    endspecify
endmodule
`endcelldefine

`celldefine
module hapra_ama2_1 (CO, S, A, B, CI);
    output CO, S;
    input A, B, CI;

    assign CO = (A & B) | (A & CI) | (B & CI);
    assign S = ~((A & B) | (A & CI) | (B & CI));

    specify
        if ((B == 1'b0 && CI == 1'b1) || (B == 1'b1 && CI == 1'b0)) (A => CO) = (0.113, 0.144);
        if ((A == 1'b0 && CI == 1'b1) || (A == 1'b1 && CI == 1'b0)) (B => CO) = (0.114, 0.147);
        if ((A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)) (CI => CO) = (0.107, 0.133);
        if ((B == 1'b0 && CI == 1'b1) || (B == 1'b1 && CI == 1'b0)) (A => S) = (0.173, 0.137);
        if ((A == 1'b0 && CI == 1'b1) || (A == 1'b1 && CI == 1'b0)) (B => S) = (0.176, 0.137);
        if ((A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)) (CI => S) = (0.162, 0.131);
    endspecify
endmodule
`endcelldefine

`celldefine
module hapra_ama4_1 (CO, S, A, B, CI);
    output CO, S;
    input A, B, CI;

    assign CO = A;
    assign S = CI & (~A | B);

    specify
        (A => CO) = (0.068, 0.074);
        if (B == 1'b0 && CI == 1'b1) (A => S) = (0.124, 0.125);
        if (A == 1'b1 && CI == 1'b1) (B => S) = (0.108, 0.102);
        if ((A == 1'b0 && B == 1'b0) || (A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b1)) (CI => S) = (0.121, 0.073);
    endspecify
endmodule
`endcelldefine

`celldefine
module hapra_ama1_1 (CO, S, A, B, CI);
    output CO, S;
    input A, B, CI;

    assign CO = B | (A & CI);
    assign S = CI & ~(A ^ B);

    specify
        if (B == 1'b0 && CI == 1'b1) (A => CO) = (0.113, 0.142);
        if ((A == 1'b0 && CI == 1'b0) || (A == 1'b0 && CI == 1'b1) || (A == 1'b1 && CI == 1'b0)) (B => CO) = (0.082, 0.147);
        if (A == 1'b1 && B == 1'b0) (CI => CO) = (0.104, 0.133);
        if (B == 1'b1 && CI == 1'b1) (A => S) = (0.122, 0.119);
        if (B == 1'b0 && CI == 1'b1) (A => S) = (0.196, 0.171);
        if (A == 1'b1 && CI == 1'b1) (B => S) = (0.110, 0.104);
        if (A == 1'b0 && CI == 1'b1) (B => S) = (0.201, 0.153);
        if ((A == 1'b0 && B == 1'b0) || (A == 1'b1 && B == 1'b1)) (CI => S) = (0.123, 0.075);
    endspecify
endmodule
`endcelldefine

`celldefine
module hapra_ama3_1 (CO, S, A, B, CI);
    output CO, S;
    input A, B, CI;

    assign CO = B | (A & CI);
    assign S = ~(B | (A & CI));

    specify
        if (B == 1'b0 && CI == 1'b1) (A => CO) = (0.111, 0.140);
        if ((A == 1'b0 && CI == 1'b0) || (A == 1'b0 && CI == 1'b1) || (A == 1'b1 && CI == 1'b0)) (B => CO) = (0.077, 0.138);
        if (A == 1'b1 && B == 1'b0) (CI => CO) = (0.105, 0.130);
        if (B == 1'b0 && CI == 1'b1) (A => S) = (0.171, 0.136);
        if ((A == 1'b0 && CI == 1'b0) || (A == 1'b0 && CI == 1'b1) || (A == 1'b1 && CI == 1'b0)) (B => S) = (0.169, 0.102);
        if (A == 1'b1 && B == 1'b0) (CI => S) = (0.161, 0.130);
    endspecify
endmodule
`endcelldefine

`celldefine
module hapra_mafa_2 (CO, S, A, B, CI);
    output CO, S;
    input A, B, CI;

    assign CO = (A & B) | (A & CI) | (B & CI);
    assign S = A ^ B ^ CI;

    specify
        if ((B == 1'b0 && CI == 1'b1) || (B == 1'b1 && CI == 1'b0)) (A => CO) = (0.167, 0.219);
        if ((A == 1'b0 && CI == 1'b1) || (A == 1'b1 && CI == 1'b0)) (B => CO) = (0.161, 0.229);
        if ((A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)) (CI => CO) = (0.064, 0.080);
        if ((B == 1'b0 && CI == 1'b0) || (B == 1'b1 && CI == 1'b1)) (A => S) = (0.139, 0.189);
        if ((B == 1'b0 && CI == 1'b1) || (B == 1'b1 && CI == 1'b0)) (A => S) = (0.339, 0.289);
        if ((A == 1'b0 && CI == 1'b0) || (A == 1'b1 && CI == 1'b1)) (B => S) = (0.134, 0.187);
        if ((A == 1'b0 && CI == 1'b1) || (A == 1'b1 && CI == 1'b0)) (B => S) = (0.349, 0.283);
        if ((A == 1'b0 && B == 1'b0) || (A == 1'b1 && B == 1'b1)) (CI => S) = (0.134, 0.184);
        if ((A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)) (CI => S) = (0.168, 0.170);
    endspecify
endmodule
`endcelldefine

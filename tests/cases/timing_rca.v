// rca16_exact cut to three bits by block/rca16.tcl with width 3
module rca16_exact (clk, rst_n, a, b, ci, s, co);
    input clk, rst_n, ci;
    input [2:0] a, b;
    output [2:0] s;
    output co;

    wire [2:0] a_q, b_q, sum;
    wire [3:0] carry;

    // input registers
    sg13g2_dfrbpq_1 a_reg0 (.CLK(clk), .RESET_B(rst_n), .D(a[0]), .Q(a_q[0]));
    sg13g2_dfrbpq_1 b_reg0 (.CLK(clk), .RESET_B(rst_n), .D(b[0]), .Q(b_q[0]));
    sg13g2_dfrbpq_1 a_reg1 (.CLK(clk), .RESET_B(rst_n), .D(a[1]), .Q(a_q[1]));
    sg13g2_dfrbpq_1 b_reg1 (.CLK(clk), .RESET_B(rst_n), .D(b[1]), .Q(b_q[1]));
    sg13g2_dfrbpq_1 a_reg2 (.CLK(clk), .RESET_B(rst_n), .D(a[2]), .Q(a_q[2]));
    sg13g2_dfrbpq_1 b_reg2 (.CLK(clk), .RESET_B(rst_n), .D(b[2]), .Q(b_q[2]));
    sg13g2_dfrbpq_1 ci_reg (.CLK(clk), .RESET_B(rst_n), .D(ci), .Q(carry[0]));

    // adder
    hapra_mafa_1 adder0 (.A(a_q[0]), .B(b_q[0]), .CI(carry[0]), .S(sum[0]), .CO(carry[1]));
    hapra_mafa_1 adder1 (.A(a_q[1]), .B(b_q[1]), .CI(carry[1]), .S(sum[1]), .CO(carry[2]));
    hapra_mafa_1 adder2 (.A(a_q[2]), .B(b_q[2]), .CI(carry[2]), .S(sum[2]), .CO(carry[3]));

    // output registers
    sg13g2_dfrbpq_1 s_reg0 (.CLK(clk), .RESET_B(rst_n), .D(sum[0]), .Q(s[0]));
    sg13g2_dfrbpq_1 s_reg1 (.CLK(clk), .RESET_B(rst_n), .D(sum[1]), .Q(s[1]));
    sg13g2_dfrbpq_1 s_reg2 (.CLK(clk), .RESET_B(rst_n), .D(sum[2]), .Q(s[2]));
    sg13g2_dfrbpq_1 co_reg (.CLK(clk), .RESET_B(rst_n), .D(carry[3]), .Q(co));
endmodule

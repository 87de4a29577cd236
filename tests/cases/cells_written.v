// written by hand for tests/block.test: two adder bits between registers
module small (clk, rst_n, a, b, ci, s, co);
    input clk, rst_n, ci;
    input [1:0] a, b;
    output [1:0] s;
    output co;
    wire [1:0] a_q, b_q, sum;
    wire [2:0] carry;
    wire adder1_half, adder1_generate;
    sg13g2_dfrbpq_1 a_reg0 (.CLK(clk), .RESET_B(rst_n), .D(a[0]), .Q(a_q[0]));
    sg13g2_dfrbpq_1 b_reg0 (.CLK(clk), .RESET_B(rst_n), .D(b[0]), .Q(b_q[0]));
    hapra_mafa_1 adder0 (.A(a_q[0]), .B(b_q[0]), .CI(carry[0]), .S(sum[0]), .CO(carry[1]));
    sg13g2_xor2_1 adder1_half (.A(a_q[1]), .B(b_q[1]), .X(adder1_half));
    sg13g2_xor2_1 adder1_sum (.A(adder1_half), .B(carry[1]), .X(sum[1]));
    sg13g2_and2_1 adder1_generate (.A(a_q[1]), .B(b_q[1]), .X(adder1_generate));
    sg13g2_a21o_1 adder1_carry (.A1(carry[1]), .A2(adder1_half), .B1(adder1_generate), .X(carry[2]));
    sg13g2_dfrbpq_1 co_reg (.CLK(clk), .RESET_B(rst_n), .D(carry[2]), .Q(co));
endmodule

/* routed form of cells_written.v, written by hand for tests/block.test */
module small (clk,
    rst_n,
    ci,
    co,
    a,
    b,
    s);
 input clk;
 input rst_n;
 input ci;
 output co;
 input [1:0] a;
 input [1:0] b;
 output [1:0] s;

 wire net1;
 wire \carry[1] ;
 wire clknet_0_clk;

 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_dfrbpq_2 a_reg0 (.CLK(clknet_0_clk),
    .D(a[0]),
    .RESET_B(rst_n),
    .Q(net1));
 sg13g2_dfrbpq_1 b_reg0 (.CLK(clknet_0_clk),
    .D(b[0]),
    .RESET_B(rst_n),
    .Q(\b_q[0] ));
 hapra_mafa_1 adder0 (.A(net1),
    .B(\b_q[0] ),
    .CI(\carry[0] ),
    .CO(\carry[1] ),
    .S(\sum[0] ));
 sg13g2_xor2_1 adder1_half (.A(\a_q[1] ),
    .B(\b_q[1] ),
    .X(adder1_half));
 sg13g2_xor2_1 adder1_sum (.A(adder1_half),
    .B(\carry[1] ),
    .X(\sum[1] ));
 sg13g2_and2_1 adder1_generate (.A(\a_q[1] ),
    .B(\b_q[1] ),
    .X(adder1_generate));
 sg13g2_a21o_1 adder1_carry (.A1(\carry[1] ),
    .A2(adder1_half),
    .B1(adder1_generate),
    .X(\carry[2] ));
 sg13g2_antennanp ANTENNA_1 (.A(\carry[1] ));
 sg13g2_dfrbpq_1 co_reg (.CLK(clknet_0_clk),
    .D(\carry[2] ),
    .RESET_B(rst_n),
    .Q(co));
 assign s[0] = net1;
endmodule

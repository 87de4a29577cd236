module rtl_small (ci,
    clk,
    co,
    a,
    b,
    s);
 input ci;
 input clk;
 output co;
 input [2:0] a;
 input [2:0] b;
 output [2:0] s;

 wire net1;
 wire net2;
 wire clknet_0_clk;
 wire \carry[1] ;
 wire \carry[2] ;
 wire \carry[3] ;
 wire adder2_ci_n;

 sg13g2_buf_1 input1 (.A(ci),
    .X(net1));
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 hapra_mafa_1 adder0 (.CO(\carry[1] ),
    .S(s[0]),
    .A(a[0]),
    .B(b[0]),
    .CI(net1));
 hapra_mafa_1 adder1 (.CO(\carry[2] ),
    .S(s[1]),
    .A(a[1]),
    .B(b[1]),
    .CI(\carry[1] ));
 hapra_mafa_1 adder2 (.CO(\carry[3] ),
    .S(net2),
    .A(a[2]),
    .B(b[2]),
    .CI(\carry[2] ));
 sg13g2_inv_1 adder2_ci_inv (.Y(adder2_ci_n),
    .A(\carry[2] ));
 sg13g2_dfrbpq_1 co_reg (.RESET_B(ci),
    .D(\carry[3] ),
    .Q(co),
    .CLK(clknet_0_clk));
 sg13g2_buf_1 output1 (.A(net2),
    .X(s[2]));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule

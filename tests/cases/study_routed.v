module rca16_small (clk, a, b, s);
  input clk;
  wire \carry[1] ;
  // adders as the flow writes them
  hapra_mafa_1 adder0 (.A(a_q[0]),
    .B(b_q[0]),
    .CI(carry[0]),
    .CO(\carry[1] ),
    .S(sum[0]));
  sg13g2_xor2_1 adder1_half (.A(a_q[1]), .B(b_q[1]), .X(adder1_p));
  sg13g2_dfrbpq_1 s_reg0 (.CLK(clk), .D(sum[0]), .Q(s[0]), .RESET_B(rst_n));
  sg13g2_fill_1 FILLER_0 ();
endmodule

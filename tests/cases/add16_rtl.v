// registered 16-bit adder in plain RTL, the design of the flow's adder hook test
module add16_rtl (clk, rst_n, a, b, ci, s, co);
    input clk, rst_n, ci;
    input [15:0] a, b;
    output reg [15:0] s;
    output reg co;

    reg [15:0] a_q, b_q;
    reg ci_q;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            a_q <= 16'd0;
            b_q <= 16'd0;
            ci_q <= 1'b0;
            s <= 16'd0;
            co <= 1'b0;
        end else begin
            a_q <= a;
            b_q <= b;
            ci_q <= ci;
            {co, s} <= a_q + b_q + ci_q;
        end
endmodule

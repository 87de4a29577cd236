// small registered datapath that the ABC check maps with each Liberty
module abc_design (clk, rst_n, a, b, ci, s, co, majority);
    input clk, rst_n, ci;
    input [3:0] a, b;
    output reg [3:0] s;
    output reg co, majority;

    reg [3:0] a_q, b_q;
    reg ci_q;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            a_q <= 0;
            b_q <= 0;
            ci_q <= 0;
            s <= 0;
            co <= 0;
            majority <= 0;
        end else begin
            a_q <= a;
            b_q <= b;
            ci_q <= ci;
            {co, s} <= a_q + b_q + ci_q;
            majority <= ~(a_q[3] & b_q[3] | a_q[3] & ci_q | b_q[3] & ci_q);
        end
endmodule

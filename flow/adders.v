// adder hook of the ihp-sg13g2 platform (ADDER_MAP_FILE): full adders to hapra cells

(* techmap_celltype = "$fa" *)
module _hapra_fa (A, B, C, X, Y);
    parameter WIDTH = 1;
    (* force_downto *)
    input [WIDTH-1:0] A, B, C;
    (* force_downto *)
    output [WIDTH-1:0] X, Y;

    parameter _TECHMAP_CONSTVAL_A_ = {WIDTH{1'bx}};
    parameter _TECHMAP_CONSTVAL_B_ = {WIDTH{1'bx}};
    parameter _TECHMAP_CONSTVAL_C_ = {WIDTH{1'bx}};

    genvar i;
    generate for (i = 0; i < WIDTH; i = i + 1) begin : bit
        // a bit with a constant input is left to ABC until hapra_ha_1 is drawn
        if (_TECHMAP_CONSTVAL_A_[i] !== 1'bx || _TECHMAP_CONSTVAL_B_[i] !== 1'bx
                || _TECHMAP_CONSTVAL_C_[i] !== 1'bx) begin : logic
            assign X[i] = A[i] & B[i] | A[i] & C[i] | B[i] & C[i];
            assign Y[i] = A[i] ^ B[i] ^ C[i];
        end else begin : adder
            hapra_mafa_1 cell (.A(A[i]), .B(B[i]), .CI(C[i]), .CO(X[i]), .S(Y[i]));
        end
    end endgenerate
endmodule

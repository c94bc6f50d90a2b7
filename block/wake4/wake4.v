// Always-on wake-up comparator: wake is high while the 4-bit sensor code is at or above the threshold.
// Each bit carries ge = MAJ(code, !threshold, ge of the bits below), built from NAND2_X1 and INV_X1,
// and BUF_X2 drives the output. The cells are instantiated, so the block uses every row cell as drawn.
module wake4 (
    input  [3:0] code,
    input  [3:0] threshold,
    output       wake
);
    wire [3:0] threshold_n, ge;
    wire code_n0;

    // bit 0: code >= threshold is code | !threshold
    INV_X1   u_code_n0 (.A(code[0]), .Y(code_n0));
    NAND2_X1 u_ge0 (.A(code_n0), .B(threshold[0]), .Y(ge[0]));

    genvar i;
    generate
        for (i = 1; i < 4; i = i + 1) begin : bit_stage
            wire both, code_carry, threshold_carry, two, pair;
            INV_X1   u_threshold_n (.A(threshold[i]), .Y(threshold_n[i]));
            NAND2_X1 u_both (.A(code[i]), .B(threshold_n[i]), .Y(both));
            NAND2_X1 u_code_carry (.A(code[i]), .B(ge[i - 1]), .Y(code_carry));
            NAND2_X1 u_threshold_carry (.A(threshold_n[i]), .B(ge[i - 1]), .Y(threshold_carry));
            NAND2_X1 u_two_n (.A(both), .B(code_carry), .Y(two));
            INV_X1   u_two (.A(two), .Y(pair));
            NAND2_X1 u_ge (.A(pair), .B(threshold_carry), .Y(ge[i]));
        end
    endgenerate

    // the output leaves through a buffer, as it will through LSUP once that exists
    BUF_X2   u_wake (.A(ge[3]), .Y(wake));
endmodule

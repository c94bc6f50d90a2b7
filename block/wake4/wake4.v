// Always-on wake-up comparator: wake is high while the 4-bit sensor code is at or above the threshold.
// Each bit carries ge = MAJ(code, !threshold, ge of the bits below), built from NAND2_X1 and INV_X1 so
// that the carry passes only two NAND2 per bit, and BUF_X2 drives the output. The cells are
// instantiated, so the block uses every row cell as drawn.
module wake4 (
    input  [3:0] code,
    input  [3:0] threshold,
    output       wake
);
    wire [3:0] ge;
    wire code_n0;

    // bit 0: code >= threshold is code | !threshold
    INV_X1   u_code_n0 (.A(code[0]), .Y(code_n0));
    NAND2_X1 u_ge0 (.A(code_n0), .B(threshold[0]), .Y(ge[0]));

    // MAJ(a, b, carry) = !(!(a & b) & !(carry & (a | b))), with a = code and b = !threshold
    genvar i;
    generate
        for (i = 1; i < 4; i = i + 1) begin : bit_stage
            wire threshold_n, code_n, both_n, either, carry_n;
            INV_X1   u_threshold_n (.A(threshold[i]), .Y(threshold_n));
            INV_X1   u_code_n (.A(code[i]), .Y(code_n));
            NAND2_X1 u_both_n (.A(code[i]), .B(threshold_n), .Y(both_n));
            NAND2_X1 u_either (.A(code_n), .B(threshold[i]), .Y(either));
            NAND2_X1 u_carry_n (.A(ge[i - 1]), .B(either), .Y(carry_n));
            NAND2_X1 u_ge (.A(carry_n), .B(both_n), .Y(ge[i]));
        end
    endgenerate

    // the output leaves through a buffer, as it will through LSUP once that exists
    BUF_X2   u_wake (.A(ge[3]), .Y(wake));
endmodule

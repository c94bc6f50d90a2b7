// Always-on wake-up comparator: the wake flag is set while the 4-bit sensor code is at or above the
// threshold, sampled on the rising edge of the 4.096 kHz clock. ORFS synthesises the comparison and
// the register onto our Liberty. The output buffer is instantiated, because synthesis would not choose
// BUF_X2 there, and config.mk keeps it with ERVA_KEEP_INSTANCES.
module wake4 (
    input        clk,
    input  [3:0] code,
    input  [3:0] threshold,
    output       wake
);
    reg wake_flag;

    always @(posedge clk)
        wake_flag <= code >= threshold;

    BUF_X2 u_wake (.A(wake_flag), .Y(wake));
endmodule

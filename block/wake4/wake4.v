// Always-on wake-up comparator: wake is high while the 4-bit sensor code is at or above the threshold.
// ORFS synthesises the comparison onto our Liberty. The output buffer is instantiated, because
// synthesis would not choose BUF_X2 there, and config.mk keeps it with ERVA_KEEP_INSTANCES.
module wake4 (
    input  [3:0] code,
    input  [3:0] threshold,
    output       wake
);
    wire at_or_above = code >= threshold;

    BUF_X2 u_wake (.A(at_or_above), .Y(wake));
endmodule

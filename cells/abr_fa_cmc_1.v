`timescale 1ns / 1ps
`celldefine
module abr_fa_cmc_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    input A,
    input B,
    input CIN,
    output COUT_N,
    output SUM_N
);
    assign COUT_N = ~((A & B) | (CIN & (A | B)));
    assign SUM_N = ~(A ^ B ^ CIN);
    // specify from lib/abr__tt_025C_1v80.lib by cells/specify.py, table entry [3][3]
    specify
        (A => COUT_N) = (0.3448, 0.1077);
        (B => COUT_N) = (0.3461, 0.1094);
        (CIN => COUT_N) = (0.3052, 0.1031);
        (A => SUM_N) = (0.4260, 0.4264);
        (B => SUM_N) = (0.4153, 0.4266);
        (CIN => SUM_N) = (0.4189, 0.3949);
    endspecify
endmodule
`endcelldefine

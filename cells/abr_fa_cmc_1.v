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
        (A => COUT_N) = (0.3455, 0.1080);
        (B => COUT_N) = (0.3461, 0.1093);
        (CIN => COUT_N) = (0.3032, 0.1027);
        (A => SUM_N) = (0.4180, 0.4255);
        (B => SUM_N) = (0.4079, 0.4251);
        (CIN => SUM_N) = (0.4007, 0.3915);
    endspecify
endmodule
`endcelldefine

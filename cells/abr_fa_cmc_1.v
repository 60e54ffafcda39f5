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
        (A => COUT_N) = (0.3434, 0.1074);
        (B => COUT_N) = (0.3455, 0.1092);
        (CIN => COUT_N) = (0.3025, 0.1026);
        (A => SUM_N) = (0.4181, 0.4233);
        (B => SUM_N) = (0.4075, 0.4243);
        (CIN => SUM_N) = (0.4005, 0.3906);
    endspecify
endmodule
`endcelldefine

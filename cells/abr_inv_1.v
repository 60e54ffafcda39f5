`timescale 1ns / 1ps
`celldefine
module abr_inv_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    input A,
    output Y
);
    assign Y = ~A;
endmodule
`endcelldefine

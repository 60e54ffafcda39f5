`timescale 1ns / 1ps
`celldefine
module abr_inv_4 (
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
    // specify from lib/abr__tt_025C_1v80.lib by cells/specify.py, table entry [3][3]
    specify
        (A => Y) = (0.1166, 0.0539);
    endspecify
endmodule
`endcelldefine

`timescale 1ns / 1ps
`celldefine
module abr_clkbuf_8 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    input A,
    output X
);
    assign X = A;
    // specify from lib/abr__tt_025C_1v80.lib by cells/specify.py, table entry [3][3]
    specify
        (A => X) = (0.1378, 0.1545);
    endspecify
endmodule
`endcelldefine

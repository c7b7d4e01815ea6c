`timescale 1ns / 1ps
`default_nettype none

`celldefine
module bcr_dffcg_1 (
`ifdef USE_POWER_PINS
    input VGND,
    input VNB,
    input VPB,
    input VPWR,
`endif
    input CLK,
    input D,
    output reg Q
);
    always @(posedge CLK)
        Q <= D;
endmodule
`endcelldefine

`default_nettype wire

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module bcr_mux2_1 (
`ifdef USE_POWER_PINS
    input VGND,
    input VNB,
    input VPB,
    input VPWR,
`endif
    input A0,
    input A1,
    input S,
    output X
);
    assign X = S ? A1 : A0;
endmodule
`endcelldefine

`default_nettype wire

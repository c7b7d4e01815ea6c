`timescale 1ns / 1ps
`default_nettype none

`celldefine
module bcr_einvp_1 (
`ifdef USE_POWER_PINS
    input VGND,
    input VNB,
    input VPB,
    input VPWR,
`endif
    input A,
    input TE,
    output Z
);
    notif1 (Z, A, TE);
endmodule
`endcelldefine

`default_nettype wire

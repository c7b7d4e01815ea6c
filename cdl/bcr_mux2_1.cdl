* bcr_mux2_1: X = S ? A1 : A0, through inverted inputs, two transmission gates and an output inverter
.SUBCKT bcr_mux2_1 A0 A1 S VGND VNB VPB VPWR X
MNA0 a0b A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA0 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNA1 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA1 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNS sb S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPS sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNT0 a0b sb m VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPT0 a0b S m VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNT1 a1b S m VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPT1 a1b sb m VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNX X m VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPX X m VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS

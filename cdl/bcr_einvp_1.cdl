* bcr_einvp_1: Z = !A while TE is high, else high impedance
.SUBCKT bcr_einvp_1 A TE VGND VNB VPB VPWR Z
MNTE teb TE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPTE teb TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNEN sn TE VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNA Z A sn VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPEN sp teb VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
MPA Z A sp VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS

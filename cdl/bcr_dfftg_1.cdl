* bcr_dfftg_1: rising-edge D flip-flop, static transmission-gate master and slave, one local clock inverter
.SUBCKT bcr_dfftg_1 CLK D VGND VNB VPB VPWR Q
* clock inverter
MNC clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPC clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* input inverter
MND d1 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPD d1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* master: transparent while CLK is low, held by a clocked inverter while CLK is high
MNTM d1 clkb m1 VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MPTM d1 CLK m1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNIM m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPIM m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNFMC m1 CLK xmn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MNFMD xmn m2 VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MPFMC m1 clkb xmp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPFMD xmp m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* slave: transparent while CLK is high, held by a clocked inverter while CLK is low
MNTS m2 CLK s1 VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MPTS m2 clkb s1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNIS s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPIS s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNFSC s1 clkb xsn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MNFSD xsn s2 VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MPFSC s1 CLK xsp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPFSD xsp s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* output inverter
MNQ Q s2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPQ Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS

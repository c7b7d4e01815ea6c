* bcr_dffcg_1: rising-edge D flip-flop whose internal clock runs only while D differs from Q
.SUBCKT bcr_dffcg_1 CLK D VGND VNB VPB VPWR Q
* comparator: eq = !((D & s2) | (db & s1)), high while D equals Q (Q follows s1)
MNDB db D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPDB db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNE1 eq D ne1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNE2 ne1 s2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNE3 eq db ne2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNE4 ne2 s1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPE1 pe D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPE2 pe s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPE3 eq db pe VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPE4 eq s1 pe VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* clock gate: ckg low while CLK is high, pulled high while CLK is low only when eq is low
MNG ckg CLK VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MPG x CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPQ ckg eq x VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* gated clock buffer and weak keeper
MNB ckgb ckg VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPB ckgb ckg VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNK ckg ckgb VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
MPK ckg ckgb VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1.0
* input inverter
MND d1 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPD d1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* master: transparent while ckg is high, held while ckg is low
MNTM d1 ckg m1 VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MPTM d1 ckgb m1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNIM m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPIM m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNFMC m1 ckgb xmn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MNFMD xmn m2 VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MPFMC m1 ckg xmp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPFMD xmp m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* slave: transparent while ckg is low, held while ckg is high
MNTS m2 ckgb s1 VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MPTS m2 ckg s1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNIS s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPIS s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNFSC s1 ckg xsn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MNFSD xsn s2 VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MPFSC s1 ckgb xsp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPFSD xsp s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* output inverter
MNQ Q s2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPQ Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS

* bcr_dffcg_1: rising-edge D flip-flop whose internal clock runs only while D differs from Q
.SUBCKT bcr_dffcg_1 CLK D VGND VNB VPB VPWR Q
* comparator: eq = !((D | Q) & n) with n = !(D & Q), high while D equals Q
MNN1 xn D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNN2 n Q xn VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPN1 n D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPN2 n Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNO1 nmid D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNO2 nmid Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNO3 eq n nmid VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPO1 po D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPO2 eq Q po VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPO3 eq n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* clock gate: ckg low while CLK is high, pulled high while CLK is low only when eq is low
MNG ckg CLK VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MPG x CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPE ckg eq x VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
* gated clock buffer
MNB ckgb ckg VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPB ckgb ckg VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* conditional keeper: it pulls ckg down only while eq is high and up only from x, so it never
* opposes the gate
MNK ckg ckgb kn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MNE kn eq VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MPK ckg ckgb x VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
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

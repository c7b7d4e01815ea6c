* the schematic with only the plan's wiring on ckg and CLK and no diffusion
.subckt dffcg_lean CLK D VGND VNB VPB VPWR Q
xcell CLK D VGND VNB VPB VPWR Q bcr_dffcg_1
cw_ckg_ckgb xcell.ckg xcell.ckgb 1.3f
cw_ckg xcell.ckg VGND 4.3f
cw_clk CLK VGND 0.4f
.ends dffcg_lean

* bcr_dffcg_1 with the ckgb inverter PMOS at 0.84
.subckt dffcg_invp_core CLK D VGND VNB VPB VPWR Q
XMNN1 xn D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNN2 n Q xn VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPN1 n D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPN2 n Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNO1 nmid D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNO2 nmid Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNO3 eq n nmid VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPO1 po D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPO2 eq Q po VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPO3 eq n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNG ckg CLK VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPG x CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPE ckg eq x VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XMNB ckgb ckg VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPB ckgb ckg VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XMNK ckg ckgb kn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMNE kn eq VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPK ckg ckgb x VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMND d1 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPD d1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNTM d1 ckg m1 VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPTM d1 ckgb m1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNIM m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPIM m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNFMC m1 ckgb xmn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMNFMD xmn m2 VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPFMC m1 ckg xmp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPFMD xmp m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNTS m2 ckgb s1 VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPTS m2 ckg s1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNIS s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPIS s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNFSC s1 ckg xsn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMNFSD xsn s2 VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPFSC s1 ckgb xsp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPFSD xsp s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNQ Q s2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMPQ Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ends dffcg_invp_core
.subckt dffcg_invp CLK D VGND VNB VPB VPWR Q
xcell CLK D VGND VNB VPB VPWR Q dffcg_invp_core
xpar CLK D VGND VNB VPB VPWR Q xcell.ckg xcell.ckgb xcell.x xcell.kn xcell.eq xcell.n xcell.nmid xcell.po xcell.xn xcell.d1 xcell.m1 xcell.m2 xcell.s1 xcell.s2 xcell.xmn xcell.xmp xcell.xsn xcell.xsp dffcg_parasitics
.ends dffcg_invp

* bcr_dffcg_1 with the ckgb inverter at 0.64 / 1.26
.subckt dffcg_inv2_core CLK D VGND VNB VPB VPWR Q
XMNN1 xn D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNN2 n Q xn VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPN1 n D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPN2 n Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNO1 nmid D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNO2 nmid Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNO3 eq n nmid VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPO1 po D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPO2 eq Q po VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPO3 eq n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNG ckg CLK VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPG x CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPE ckg eq x VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XMNB ckgb ckg VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XMPB ckgb ckg VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15
XMNK ckg ckgb kn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMNE kn eq VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPK ckg ckgb x VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMND d1 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPD d1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNTM d1 ckg m1 VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPTM d1 ckgb m1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNIM m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPIM m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNFMC m1 ckgb xmn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMNFMD xmn m2 VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPFMC m1 ckg xmp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPFMD xmp m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNTS m2 ckgb s1 VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPTS m2 ckg s1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNIS s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPIS s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNFSC s1 ckg xsn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMNFSD xsn s2 VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPFSC s1 ckgb xsp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPFSD xsp s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNQ Q s2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMPQ Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ends dffcg_inv2_core
.subckt dffcg_inv2 CLK D VGND VNB VPB VPWR Q
xcell CLK D VGND VNB VPB VPWR Q dffcg_inv2_core
xpar CLK D VGND VNB VPB VPWR Q xcell.ckg xcell.ckgb xcell.x xcell.kn xcell.eq xcell.n xcell.nmid xcell.po xcell.xn xcell.d1 xcell.m1 xcell.m2 xcell.s1 xcell.s2 xcell.xmn xcell.xmp xcell.xsn xcell.xsp dffcg_parasitics
.ends dffcg_inv2

* bcr_dffcg_1 with the gate PMOS at 0.84 (CLK) and 1.26 (eq)
.subckt dffcg_gate_core CLK D VGND VNB VPB VPWR Q
XMNN1 xn D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNN2 n Q xn VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPN1 n D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPN2 n Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNO1 nmid D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNO2 nmid Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNO3 eq n nmid VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPO1 po D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPO2 eq Q po VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPO3 eq n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNG ckg CLK VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPG x CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XMPE ckg eq x VPB sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15
XMNB ckgb ckg VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPB ckgb ckg VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNK ckg ckgb kn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMNE kn eq VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPK ckg ckgb x VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMND d1 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPD d1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNTM d1 ckg m1 VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPTM d1 ckgb m1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNIM m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPIM m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNFMC m1 ckgb xmn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMNFMD xmn m2 VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPFMC m1 ckg xmp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPFMD xmp m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNTS m2 ckgb s1 VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPTS m2 ckg s1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNIS s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPIS s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNFSC s1 ckg xsn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMNFSD xsn s2 VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPFSC s1 ckgb xsp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPFSD xsp s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNQ Q s2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMPQ Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ends dffcg_gate_core
.subckt dffcg_gate CLK D VGND VNB VPB VPWR Q
xcell CLK D VGND VNB VPB VPWR Q dffcg_gate_core
xpar CLK D VGND VNB VPB VPWR Q xcell.ckg xcell.ckgb xcell.x xcell.kn xcell.eq xcell.n xcell.nmid xcell.po xcell.xn xcell.d1 xcell.m1 xcell.m2 xcell.s1 xcell.s2 xcell.xmn xcell.xmp xcell.xsn xcell.xsp dffcg_parasitics
.ends dffcg_gate

* bcr_dffcg_1 with the gate PMOS at 0.84 / 1.26 and ckgb inverter at 0.64 / 1.26
.subckt dffcg_both_core CLK D VGND VNB VPB VPWR Q
XMNN1 xn D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNN2 n Q xn VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPN1 n D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPN2 n Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNO1 nmid D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNO2 nmid Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNO3 eq n nmid VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPO1 po D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPO2 eq Q po VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPO3 eq n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNG ckg CLK VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPG x CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XMPE ckg eq x VPB sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15
XMNB ckgb ckg VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XMPB ckgb ckg VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15
XMNK ckg ckgb kn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMNE kn eq VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPK ckg ckgb x VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMND d1 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPD d1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNTM d1 ckg m1 VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPTM d1 ckgb m1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNIM m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPIM m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNFMC m1 ckgb xmn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMNFMD xmn m2 VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPFMC m1 ckg xmp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPFMD xmp m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNTS m2 ckgb s1 VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPTS m2 ckg s1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNIS s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPIS s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNFSC s1 ckg xsn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMNFSD xsn s2 VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPFSC s1 ckgb xsp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPFSD xsp s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNQ Q s2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMPQ Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ends dffcg_both_core
.subckt dffcg_both CLK D VGND VNB VPB VPWR Q
xcell CLK D VGND VNB VPB VPWR Q dffcg_both_core
xpar CLK D VGND VNB VPB VPWR Q xcell.ckg xcell.ckgb xcell.x xcell.kn xcell.eq xcell.n xcell.nmid xcell.po xcell.xn xcell.d1 xcell.m1 xcell.m2 xcell.s1 xcell.s2 xcell.xmn xcell.xmp xcell.xsn xcell.xsp dffcg_parasitics
.ends dffcg_both

* bcr_dffcg_1 with the slave NMOS pass device and slave feedback PMOS on CLK instead of ckgb
.subckt dffcg_slck_core CLK D VGND VNB VPB VPWR Q
XMNN1 xn D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNN2 n Q xn VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPN1 n D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPN2 n Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNO1 nmid D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNO2 nmid Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNO3 eq n nmid VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPO1 po D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPO2 eq Q po VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPO3 eq n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNG ckg CLK VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPG x CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPE ckg eq x VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XMNB ckgb ckg VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPB ckgb ckg VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNK ckg ckgb kn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMNE kn eq VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPK ckg ckgb x VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMND d1 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPD d1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNTM d1 ckg m1 VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPTM d1 ckgb m1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNIM m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPIM m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNFMC m1 ckgb xmn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMNFMD xmn m2 VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPFMC m1 ckg xmp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPFMD xmp m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNTS m2 CLK s1 VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPTS m2 ckg s1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNIS s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPIS s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNFSC s1 ckg xsn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMNFSD xsn s2 VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPFSC s1 CLK xsp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPFSD xsp s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNQ Q s2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMPQ Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ends dffcg_slck_core
.subckt dffcg_slck CLK D VGND VNB VPB VPWR Q
xcell CLK D VGND VNB VPB VPWR Q dffcg_slck_core
xpar CLK D VGND VNB VPB VPWR Q xcell.ckg xcell.ckgb xcell.x xcell.kn xcell.eq xcell.n xcell.nmid xcell.po xcell.xn xcell.d1 xcell.m1 xcell.m2 xcell.s1 xcell.s2 xcell.xmn xcell.xmp xcell.xsn xcell.xsp dffcg_parasitics
.ends dffcg_slck

* bcr_dffcg_1 with the slave NMOS pass device and feedback PMOS on CLK, and gate PMOS at 0.84 / 1.26
.subckt dffcg_slck_gate_core CLK D VGND VNB VPB VPWR Q
XMNN1 xn D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNN2 n Q xn VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPN1 n D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPN2 n Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNO1 nmid D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNO2 nmid Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNO3 eq n nmid VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPO1 po D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPO2 eq Q po VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPO3 eq n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNG ckg CLK VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPG x CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XMPE ckg eq x VPB sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15
XMNB ckgb ckg VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPB ckgb ckg VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNK ckg ckgb kn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMNE kn eq VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPK ckg ckgb x VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMND d1 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPD d1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNTM d1 ckg m1 VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPTM d1 ckgb m1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNIM m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPIM m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNFMC m1 ckgb xmn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMNFMD xmn m2 VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPFMC m1 ckg xmp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPFMD xmp m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNTS m2 CLK s1 VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPTS m2 ckg s1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNIS s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPIS s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNFSC s1 ckg xsn VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMNFSD xsn s2 VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMPFSC s1 CLK xsp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPFSD xsp s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNQ Q s2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMPQ Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ends dffcg_slck_gate_core
.subckt dffcg_slck_gate CLK D VGND VNB VPB VPWR Q
xcell CLK D VGND VNB VPB VPWR Q dffcg_slck_gate_core
xpar CLK D VGND VNB VPB VPWR Q xcell.ckg xcell.ckgb xcell.x xcell.kn xcell.eq xcell.n xcell.nmid xcell.po xcell.xn xcell.d1 xcell.m1 xcell.m2 xcell.s1 xcell.s2 xcell.xmn xcell.xmp xcell.xsn xcell.xsp dffcg_parasitics
.ends dffcg_slck_gate

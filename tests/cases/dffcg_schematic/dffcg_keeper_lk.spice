* the first plan of bcr_dffcg_1: comparator on D, s1 and s2, a 0.42 um eq PMOS and a keeper inverter.
* The drawn cell differs (see the design review, row R15). W/L in um (the kit models set scale=1u).
* no junction areas are given in the cdl, so drain and source junctions carry no capacitance
* lk is the keeper length; the study's pick was 3.0 (the first plan had 1.0)
.subckt dffcg_keeper_lk CLK D VGND VNB VPB VPWR Q lk=3.0

* comparator
xmndb db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpdb db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmne1 eq D ne1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmne2 ne1 s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmne3 eq db ne2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmne4 ne2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpe1 pe D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpe2 pe s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpe3 eq db pe VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpe4 eq s1 pe VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* clock gate
* the eq PMOS, named apart from the output PMOS
xmng ckg CLK VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xmpg x CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpeq ckg eq x VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* gated clock buffer and keeper
xmnb ckgb ckg VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpb ckgb ckg VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmnk ckg ckgb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l={lk}
xmpk ckg ckgb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l={lk}

* input inverter
xmnd d1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpd d1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* master
xmntm d1 ckg m1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xmptm d1 ckgb m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmnim m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpim m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmnfmc m1 ckgb xmn VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xmnfmd xmn m2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xmpfmc m1 ckg xmp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpfmd xmp m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* slave
xmnts m2 ckgb s1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xmpts m2 ckg s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmnis s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpis s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmnfsc s1 ckg xsn VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xmnfsd xsn s2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xmpfsc s1 ckgb xsp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpfsd xsp s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output inverter
xmnq Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xmpq Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

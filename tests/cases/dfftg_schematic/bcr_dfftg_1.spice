* bcr_dfftg_1 from cdl/bcr_dfftg_1.cdl, W/L in um (the kit models set scale=1u)
* no junction areas are given in the cdl, so drain and source junctions carry no capacitance
.subckt bcr_dfftg_1 CLK D VGND VNB VPB VPWR Q

* clock inverter
xmnc clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpc clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* input inverter
xmnd d1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpd d1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* master
xmntm d1 clkb m1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xmptm d1 CLK m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmnim m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpim m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmnfmc m1 CLK xmn VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xmnfmd xmn m2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xmpfmc m1 clkb xmp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpfmd xmp m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* slave
xmnts m2 CLK s1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xmpts m2 clkb s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmnis s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpis s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmnfsc s1 clkb xsn VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xmnfsd xsn s2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xmpfsc s1 CLK xsp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpfsd xsp s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output inverter
xmnq Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xmpq Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

* W/L in um. The CDL gives no junction areas, so drains and sources carry no junction capacitance.

* the drawn cell before the keeper change, for comparison: keeper inverter on ckgb
* wpe is the eq PMOS width and lk the keeper length, the values drawn then by default
.subckt dffcg_inv CLK D VGND VNB VPB VPWR Q wpe=0.84 lk=2.5

* comparator on Q
xmnn1 xn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmnn2 n Q xn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpn1 n D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpn2 n Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmno1 nmid D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmno2 nmid Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmno3 eq n nmid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpo1 po D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpo2 eq Q po VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpo3 eq n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* clock gate
xmng ckg CLK VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xmpg x CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpe ckg eq x VPB sky130_fd_pr__pfet_01v8_hvt w={wpe} l=0.15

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

* the planned cell for comparison: static XNOR of D against s1 and s2, same gate and core
* wpe and lk default to the plan's 0.42 um and 1.0 um
.subckt dffcg_plan CLK D VGND VNB VPB VPWR Q wpe=0.42 lk=1.0

* comparator on s1 and s2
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
xmng ckg CLK VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xmpg x CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpe ckg eq x VPB sky130_fd_pr__pfet_01v8_hvt w={wpe} l=0.15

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

* the split keeper, which the decks simulate as the drawn cell: a short device on ckgb in series
* with a long device whose gate sits on the rail
.subckt dffcg_split CLK D VGND VNB VPB VPWR Q wpe=0.84 lk=2.5

* comparator on Q
xmnn1 xn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmnn2 n Q xn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpn1 n D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpn2 n Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmno1 nmid D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmno2 nmid Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmno3 eq n nmid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpo1 po D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpo2 eq Q po VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpo3 eq n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* clock gate
xmng ckg CLK VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xmpg x CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpe ckg eq x VPB sky130_fd_pr__pfet_01v8_hvt w={wpe} l=0.15

* gated clock buffer and keeper, the long devices on the rails so ckgb drives two short gates
xmnb ckgb ckg VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpb ckgb ckg VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmnk ckg ckgb kn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmnkl kn VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l={lk}
xmpk ckg ckgb kp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpkl kp VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l={lk}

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

.subckt dffcg_parasitics CLK D VGND VNB VPB VPWR Q ckg ckgb x kn eq n nmid po xn d1 m1 m2 s1 s2 xmn xmp xsn xsp
* diffusion, lumped at about 0.8 V reverse bias, since the schematic carries no junction areas
Cj_ckg_n ckg VNB 0.35f
Cj_ckg_p ckg VPB 0.4f
Cj_ckgb_n ckgb VNB 0.25f
Cj_ckgb_p ckgb VPB 0.25f
Cj_x_p x VPB 0.75f
Cj_kn_n kn VNB 0.2f
Cj_eq_n eq VNB 0.25f
Cj_eq_p eq VPB 0.25f
Cj_n_n n VNB 0.25f
Cj_n_p n VPB 0.25f
Cj_nmid_n nmid VNB 0.45f
Cj_po_p po VPB 0.25f
Cj_xn_n xn VNB 0.25f
Cj_d1_n d1 VNB 0.25f
Cj_d1_p d1 VPB 0.25f
Cj_m1_n m1 VNB 0.25f
Cj_m1_p m1 VPB 0.3f
Cj_m2_n m2 VNB 0.25f
Cj_m2_p m2 VPB 0.25f
Cj_s1_n s1 VNB 0.25f
Cj_s1_p s1 VPB 0.3f
Cj_s2_n s2 VNB 0.25f
Cj_s2_p s2 VPB 0.25f
Cj_xmn_n xmn VNB 0.2f
Cj_xmp_p xmp VPB 0.2f
Cj_xsn_n xsn VNB 0.2f
Cj_xsp_p xsp VPB 0.2f
Cj_Q_n Q VNB 0.35f
Cj_Q_p Q VPB 0.5f

* the two x contacts joined in li1
Cw_x_li1 x VGND 0.3f

* wiring, from the first drawn cell's extraction less its kp net
Cw0 CLK D 5.247e-17
Cw1 CLK Q 1.234e-17
Cw2 CLK VGND 2.338e-17
Cw3 CLK VNB 1.0763e-16
Cw4 CLK VPB 9.618e-17
Cw5 CLK VPWR 2.362e-17
Cw6 CLK ckg 1.59e-17
Cw7 CLK ckgb 1.109e-17
Cw8 CLK eq 6.183e-17
Cw9 CLK nmid 1.99e-18
Cw10 D Q 4.2291e-16
Cw11 D VGND 1.0854e-16
Cw12 D VNB 3.4345e-16
Cw13 D VPB 3.5428e-16
Cw14 D VPWR 3.511e-16
Cw15 D ckg 6.6091e-16
Cw16 D ckgb 6.1268e-16
Cw17 D d1 8.093e-17
Cw18 D eq 1.6461e-16
Cw19 D m1 1.101e-17
Cw20 D m2 5.79e-18
Cw21 D n 8.364e-17
Cw22 D nmid 2.849e-17
Cw23 D po 3.23e-18
Cw24 D x 5.62e-18
Cw25 D xn 1.39e-18
Cw26 Q VGND 1.82378e-15
Cw27 Q VNB 3.2683e-16
Cw28 Q VPB 1.8646e-16
Cw29 Q VPWR 1.4804e-16
Cw30 Q ckg 9.2787e-16
Cw31 Q ckgb 5.877e-17
Cw32 Q d1 1.854e-17
Cw33 Q eq 5.9023e-16
Cw34 Q kn 2.35e-18
Cw35 Q m1 2.548e-17
Cw36 Q m2 2.647e-17
Cw37 Q n 2.6812e-16
Cw38 Q nmid 7.773e-17
Cw39 Q s1 6.156e-17
Cw40 Q s2 1.3425e-16
Cw41 Q xmn 2.01e-18
Cw42 Q xn 1.1e-18
Cw43 Q xsn 2.01e-18
Cw44 VGND VNB 1.81806e-15
Cw45 VGND VPB 3.0414e-16
Cw46 VGND VPWR 6.1886e-16
Cw47 VGND ckg 3.3004e-16
Cw48 VGND ckgb 1.6003e-16
Cw49 VGND d1 4.384e-17
Cw50 VGND eq 3.825e-17
Cw51 VGND kn 5.05e-18
Cw52 VGND m1 4.774e-17
Cw53 VGND m2 8.62e-17
Cw54 VGND n 8.033e-17
Cw55 VGND nmid 1.378e-16
Cw56 VGND s1 4.875e-17
Cw57 VGND s2 1.4093e-16
Cw58 VGND x 1.39e-18
Cw59 VGND xmn 4.78e-18
Cw60 VGND xn 7.97e-18
Cw61 VGND xsn 4.77e-18
Cw62 VNB VPB 3.08545e-15
Cw63 VNB VPWR 1.68368e-15
Cw64 VNB ckg 3.2558e-16
Cw65 VNB ckgb 3.047e-16
Cw66 VNB d1 1.407e-17
Cw67 VNB eq 1.0876e-16
Cw68 VNB m1 8.903e-17
Cw69 VNB m2 1.1195e-16
Cw70 VNB n 2.0513e-16
Cw71 VNB nmid 2.478e-17
Cw72 VNB s1 1.1083e-16
Cw73 VNB s2 2.2568e-16
Cw74 VPB VPWR 5.553e-16
Cw75 VPB ckg 3.0806e-16
Cw76 VPB ckgb 2.907e-16
Cw77 VPB d1 1.537e-17
Cw78 VPB eq 7.452e-17
Cw79 VPB m1 1.1471e-16
Cw80 VPB m2 8.624e-17
Cw81 VPB n 1.1459e-16
Cw82 VPB nmid 6.35e-18
Cw83 VPB s1 1.2835e-16
Cw84 VPB s2 1.3596e-16
Cw85 VPWR ckg 8.4425e-16
Cw86 VPWR ckgb 1.7418e-16
Cw87 VPWR d1 4.678e-17
Cw88 VPWR eq 8.356e-17
Cw90 VPWR m1 6.29e-17
Cw91 VPWR m2 6.7e-17
Cw92 VPWR n 9.973e-17
Cw93 VPWR nmid 1.112e-17
Cw94 VPWR po 1.275e-17
Cw95 VPWR s1 1.4232e-16
Cw96 VPWR s2 1.2974e-16
Cw97 VPWR x 1.413e-17
Cw98 VPWR xmp 5.74e-18
Cw99 VPWR xsp 6.03e-18
Cw100 ckg ckgb 1.3238e-15
Cw101 ckg d1 7.678e-17
Cw102 ckg eq 6.374e-17
Cw103 ckg kn 2.34e-18
Cw105 ckg m1 3.4498e-16
Cw106 ckg m2 1.7454e-16
Cw107 ckg nmid 2.03e-18
Cw108 ckg s1 1.0591e-16
Cw109 ckg s2 6.662e-17
Cw110 ckg x 7.46e-18
Cw111 ckg xmp 2.16e-18
Cw112 ckgb d1 9.906e-17
Cw113 ckgb eq 4.612e-17
Cw114 ckgb kn 1.24e-18
Cw115 ckgb m1 3.4406e-16
Cw116 ckgb m2 1.6962e-16
Cw117 ckgb s1 2.4359e-16
Cw118 ckgb s2 6.5e-17
Cw119 d1 m1 5.432e-17
Cw120 eq n 1.1286e-16
Cw121 eq nmid 1.0045e-16
Cw122 eq po 4.59e-18
Cw123 m1 m2 1.8075e-16
Cw124 m1 s1 1.127e-17
Cw125 m1 s2 5.79e-18
Cw126 m1 xmn 1.71e-18
Cw127 m1 xmp 1.76e-18
Cw128 m2 s1 4.725e-17
Cw129 n nmid 7.81e-18
Cw130 n xn 5.63e-18
Cw131 nmid po 1.27e-18
Cw132 s1 s2 2.1575e-16
Cw133 s1 xsn 1.71e-18
Cw134 s1 xsp 3.45e-18
.ends dffcg_parasitics

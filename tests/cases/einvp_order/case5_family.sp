case 5: family stage, bus held by one driver while the A inputs of the three off drivers switch
* corners: tt_025C_1v80
.include tests/cases/einvp_order/einvp_orders.spice
.include build/extracted/bcr_einvp_1.spice
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vlo lo 0 0
vhi hi 0 {vdd}
vte1 te1 0 {vdd}
vte0 te0 0 0
vaup aup 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
vadn adn 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 4n 0 4.1n {vdd})
* receiver standing in for the bcr_ebufn_1 input inverter
.subckt rx a y vgnd vpwr
xn y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 pd=1.37 as=0.1113 ps=1.37
xp y a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.17 pd=1.8 as=0.17 ps=1.8
.ends
xzoh5a lo te1 vgnd vgnd vpwr vpwr zoh5 einvp_old
xzoh5b adn te0 vgnd vgnd vpwr vpwr zoh5 einvp_old
xzoh5c adn te0 vgnd vgnd vpwr vpwr zoh5 einvp_old
xzoh5d adn te0 vgnd vgnd vpwr vpwr zoh5 einvp_old
czoh5 zoh5 0 5f
xrzoh5 zoh5 yzoh5 vgnd vpwr rx
cyzoh5 yzoh5 0 2f
xzoh1a lo te1 vgnd vgnd vpwr vpwr zoh1 einvp_old
xzoh1b adn te0 vgnd vgnd vpwr vpwr zoh1 einvp_old
xzoh1c adn te0 vgnd vgnd vpwr vpwr zoh1 einvp_old
xzoh1d adn te0 vgnd vgnd vpwr vpwr zoh1 einvp_old
czoh1 zoh1 0 1f
xrzoh1 zoh1 yzoh1 vgnd vpwr rx
cyzoh1 yzoh1 0 2f
xzol5a hi te1 vgnd vgnd vpwr vpwr zol5 einvp_old
xzol5b aup te0 vgnd vgnd vpwr vpwr zol5 einvp_old
xzol5c aup te0 vgnd vgnd vpwr vpwr zol5 einvp_old
xzol5d aup te0 vgnd vgnd vpwr vpwr zol5 einvp_old
czol5 zol5 0 5f
xrzol5 zol5 yzol5 vgnd vpwr rx
cyzol5 yzol5 0 2f
xzol1a hi te1 vgnd vgnd vpwr vpwr zol1 einvp_old
xzol1b aup te0 vgnd vgnd vpwr vpwr zol1 einvp_old
xzol1c aup te0 vgnd vgnd vpwr vpwr zol1 einvp_old
xzol1d aup te0 vgnd vgnd vpwr vpwr zol1 einvp_old
czol1 zol1 0 1f
xrzol1 zol1 yzol1 vgnd vpwr rx
cyzol1 yzol1 0 2f
xznh5a lo te1 vgnd vgnd vpwr vpwr znh5 einvp_new
xznh5b adn te0 vgnd vgnd vpwr vpwr znh5 einvp_new
xznh5c adn te0 vgnd vgnd vpwr vpwr znh5 einvp_new
xznh5d adn te0 vgnd vgnd vpwr vpwr znh5 einvp_new
cznh5 znh5 0 5f
xrznh5 znh5 yznh5 vgnd vpwr rx
cyznh5 yznh5 0 2f
xznh1a lo te1 vgnd vgnd vpwr vpwr znh1 einvp_new
xznh1b adn te0 vgnd vgnd vpwr vpwr znh1 einvp_new
xznh1c adn te0 vgnd vgnd vpwr vpwr znh1 einvp_new
xznh1d adn te0 vgnd vgnd vpwr vpwr znh1 einvp_new
cznh1 znh1 0 1f
xrznh1 znh1 yznh1 vgnd vpwr rx
cyznh1 yznh1 0 2f
xznl5a hi te1 vgnd vgnd vpwr vpwr znl5 einvp_new
xznl5b aup te0 vgnd vgnd vpwr vpwr znl5 einvp_new
xznl5c aup te0 vgnd vgnd vpwr vpwr znl5 einvp_new
xznl5d aup te0 vgnd vgnd vpwr vpwr znl5 einvp_new
cznl5 znl5 0 5f
xrznl5 znl5 yznl5 vgnd vpwr rx
cyznl5 yznl5 0 2f
xznl1a hi te1 vgnd vgnd vpwr vpwr znl1 einvp_new
xznl1b aup te0 vgnd vgnd vpwr vpwr znl1 einvp_new
xznl1c aup te0 vgnd vgnd vpwr vpwr znl1 einvp_new
xznl1d aup te0 vgnd vgnd vpwr vpwr znl1 einvp_new
cznl1 znl1 0 1f
xrznl1 znl1 yznl1 vgnd vpwr rx
cyznl1 yznl1 0 2f
xzeh5a lo te1 vgnd vgnd vpwr vpwr zeh5 bcr_einvp_1
xzeh5b adn te0 vgnd vgnd vpwr vpwr zeh5 bcr_einvp_1
xzeh5c adn te0 vgnd vgnd vpwr vpwr zeh5 bcr_einvp_1
xzeh5d adn te0 vgnd vgnd vpwr vpwr zeh5 bcr_einvp_1
czeh5 zeh5 0 5f
xrzeh5 zeh5 yzeh5 vgnd vpwr rx
cyzeh5 yzeh5 0 2f
xzeh1a lo te1 vgnd vgnd vpwr vpwr zeh1 bcr_einvp_1
xzeh1b adn te0 vgnd vgnd vpwr vpwr zeh1 bcr_einvp_1
xzeh1c adn te0 vgnd vgnd vpwr vpwr zeh1 bcr_einvp_1
xzeh1d adn te0 vgnd vgnd vpwr vpwr zeh1 bcr_einvp_1
czeh1 zeh1 0 1f
xrzeh1 zeh1 yzeh1 vgnd vpwr rx
cyzeh1 yzeh1 0 2f
xzel5a hi te1 vgnd vgnd vpwr vpwr zel5 bcr_einvp_1
xzel5b aup te0 vgnd vgnd vpwr vpwr zel5 bcr_einvp_1
xzel5c aup te0 vgnd vgnd vpwr vpwr zel5 bcr_einvp_1
xzel5d aup te0 vgnd vgnd vpwr vpwr zel5 bcr_einvp_1
czel5 zel5 0 5f
xrzel5 zel5 yzel5 vgnd vpwr rx
cyzel5 yzel5 0 2f
xzel1a hi te1 vgnd vgnd vpwr vpwr zel1 bcr_einvp_1
xzel1b aup te0 vgnd vgnd vpwr vpwr zel1 bcr_einvp_1
xzel1c aup te0 vgnd vgnd vpwr vpwr zel1 bcr_einvp_1
xzel1d aup te0 vgnd vgnd vpwr vpwr zel1 bcr_einvp_1
czel1 zel1 0 1f
xrzel1 zel1 yzel1 vgnd vpwr rx
cyzel1 yzel1 0 2f
.control
set num_threads=1
tran 1p 7n
meas tran mx_zoh5 max v(zoh5) from=0.9n to=7n
meas tran mn_zoh5 min v(zoh5) from=0.9n to=7n
meas tran ymx_zoh5 max v(yzoh5) from=0.9n to=7n
meas tran ymn_zoh5 min v(yzoh5) from=0.9n to=7n
echo "held zoh5 zmin $&mn_zoh5 zmax $&mx_zoh5 ymin $&ymn_zoh5 ymax $&ymx_zoh5"
meas tran mx_zoh1 max v(zoh1) from=0.9n to=7n
meas tran mn_zoh1 min v(zoh1) from=0.9n to=7n
meas tran ymx_zoh1 max v(yzoh1) from=0.9n to=7n
meas tran ymn_zoh1 min v(yzoh1) from=0.9n to=7n
echo "held zoh1 zmin $&mn_zoh1 zmax $&mx_zoh1 ymin $&ymn_zoh1 ymax $&ymx_zoh1"
meas tran mx_zol5 max v(zol5) from=0.9n to=7n
meas tran mn_zol5 min v(zol5) from=0.9n to=7n
meas tran ymx_zol5 max v(yzol5) from=0.9n to=7n
meas tran ymn_zol5 min v(yzol5) from=0.9n to=7n
echo "held zol5 zmin $&mn_zol5 zmax $&mx_zol5 ymin $&ymn_zol5 ymax $&ymx_zol5"
meas tran mx_zol1 max v(zol1) from=0.9n to=7n
meas tran mn_zol1 min v(zol1) from=0.9n to=7n
meas tran ymx_zol1 max v(yzol1) from=0.9n to=7n
meas tran ymn_zol1 min v(yzol1) from=0.9n to=7n
echo "held zol1 zmin $&mn_zol1 zmax $&mx_zol1 ymin $&ymn_zol1 ymax $&ymx_zol1"
meas tran mx_znh5 max v(znh5) from=0.9n to=7n
meas tran mn_znh5 min v(znh5) from=0.9n to=7n
meas tran ymx_znh5 max v(yznh5) from=0.9n to=7n
meas tran ymn_znh5 min v(yznh5) from=0.9n to=7n
echo "held znh5 zmin $&mn_znh5 zmax $&mx_znh5 ymin $&ymn_znh5 ymax $&ymx_znh5"
meas tran mx_znh1 max v(znh1) from=0.9n to=7n
meas tran mn_znh1 min v(znh1) from=0.9n to=7n
meas tran ymx_znh1 max v(yznh1) from=0.9n to=7n
meas tran ymn_znh1 min v(yznh1) from=0.9n to=7n
echo "held znh1 zmin $&mn_znh1 zmax $&mx_znh1 ymin $&ymn_znh1 ymax $&ymx_znh1"
meas tran mx_znl5 max v(znl5) from=0.9n to=7n
meas tran mn_znl5 min v(znl5) from=0.9n to=7n
meas tran ymx_znl5 max v(yznl5) from=0.9n to=7n
meas tran ymn_znl5 min v(yznl5) from=0.9n to=7n
echo "held znl5 zmin $&mn_znl5 zmax $&mx_znl5 ymin $&ymn_znl5 ymax $&ymx_znl5"
meas tran mx_znl1 max v(znl1) from=0.9n to=7n
meas tran mn_znl1 min v(znl1) from=0.9n to=7n
meas tran ymx_znl1 max v(yznl1) from=0.9n to=7n
meas tran ymn_znl1 min v(yznl1) from=0.9n to=7n
echo "held znl1 zmin $&mn_znl1 zmax $&mx_znl1 ymin $&ymn_znl1 ymax $&ymx_znl1"
meas tran mx_zeh5 max v(zeh5) from=0.9n to=7n
meas tran mn_zeh5 min v(zeh5) from=0.9n to=7n
meas tran ymx_zeh5 max v(yzeh5) from=0.9n to=7n
meas tran ymn_zeh5 min v(yzeh5) from=0.9n to=7n
echo "held zeh5 zmin $&mn_zeh5 zmax $&mx_zeh5 ymin $&ymn_zeh5 ymax $&ymx_zeh5"
meas tran mx_zeh1 max v(zeh1) from=0.9n to=7n
meas tran mn_zeh1 min v(zeh1) from=0.9n to=7n
meas tran ymx_zeh1 max v(yzeh1) from=0.9n to=7n
meas tran ymn_zeh1 min v(yzeh1) from=0.9n to=7n
echo "held zeh1 zmin $&mn_zeh1 zmax $&mx_zeh1 ymin $&ymn_zeh1 ymax $&ymx_zeh1"
meas tran mx_zel5 max v(zel5) from=0.9n to=7n
meas tran mn_zel5 min v(zel5) from=0.9n to=7n
meas tran ymx_zel5 max v(yzel5) from=0.9n to=7n
meas tran ymn_zel5 min v(yzel5) from=0.9n to=7n
echo "held zel5 zmin $&mn_zel5 zmax $&mx_zel5 ymin $&ymn_zel5 ymax $&ymx_zel5"
meas tran mx_zel1 max v(zel1) from=0.9n to=7n
meas tran mn_zel1 min v(zel1) from=0.9n to=7n
meas tran ymx_zel1 max v(yzel1) from=0.9n to=7n
meas tran ymn_zel1 min v(yzel1) from=0.9n to=7n
echo "held zel1 zmin $&mn_zel1 zmax $&mx_zel1 ymin $&ymn_zel1 ymax $&ymx_zel1"
.endc
.end

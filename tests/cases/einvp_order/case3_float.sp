case 3: floating bus bit (all four drivers off, 5 fF), A inputs of the off drivers switch
* corners: tt_025C_1v80
.include tests/cases/einvp_order/einvp_orders.spice
.include build/extracted/bcr_einvp_1.spice
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
* the first driver holds the bus until 1 ns, then every driver is off
vte te 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vten ten 0 0
* H: bus left high, A rise at 3 ns and fall at 6 ns; L: bus left low, A fall then rise
vaup aup 0 pwl(0 0 3n 0 3.1n {vdd} 6n {vdd} 6.1n 0)
vadn adn 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 6n 0 6.1n {vdd})
vlo lo 0 0
vhi hi 0 {vdd}
xzoh4_0 aup te vgnd vgnd vpwr vpwr zoh4 einvp_old
xzoh4_1 aup ten vgnd vgnd vpwr vpwr zoh4 einvp_old
xzoh4_2 aup ten vgnd vgnd vpwr vpwr zoh4 einvp_old
xzoh4_3 aup ten vgnd vgnd vpwr vpwr zoh4 einvp_old
czoh4 zoh4 0 5f
xzoh1_0 lo te vgnd vgnd vpwr vpwr zoh1 einvp_old
xzoh1_1 aup ten vgnd vgnd vpwr vpwr zoh1 einvp_old
xzoh1_2 lo ten vgnd vgnd vpwr vpwr zoh1 einvp_old
xzoh1_3 lo ten vgnd vgnd vpwr vpwr zoh1 einvp_old
czoh1 zoh1 0 5f
xzol4_0 adn te vgnd vgnd vpwr vpwr zol4 einvp_old
xzol4_1 adn ten vgnd vgnd vpwr vpwr zol4 einvp_old
xzol4_2 adn ten vgnd vgnd vpwr vpwr zol4 einvp_old
xzol4_3 adn ten vgnd vgnd vpwr vpwr zol4 einvp_old
czol4 zol4 0 5f
xzol1_0 hi te vgnd vgnd vpwr vpwr zol1 einvp_old
xzol1_1 adn ten vgnd vgnd vpwr vpwr zol1 einvp_old
xzol1_2 hi ten vgnd vgnd vpwr vpwr zol1 einvp_old
xzol1_3 hi ten vgnd vgnd vpwr vpwr zol1 einvp_old
czol1 zol1 0 5f
xznh4_0 aup te vgnd vgnd vpwr vpwr znh4 einvp_new
xznh4_1 aup ten vgnd vgnd vpwr vpwr znh4 einvp_new
xznh4_2 aup ten vgnd vgnd vpwr vpwr znh4 einvp_new
xznh4_3 aup ten vgnd vgnd vpwr vpwr znh4 einvp_new
cznh4 znh4 0 5f
xznh1_0 lo te vgnd vgnd vpwr vpwr znh1 einvp_new
xznh1_1 aup ten vgnd vgnd vpwr vpwr znh1 einvp_new
xznh1_2 lo ten vgnd vgnd vpwr vpwr znh1 einvp_new
xznh1_3 lo ten vgnd vgnd vpwr vpwr znh1 einvp_new
cznh1 znh1 0 5f
xznl4_0 adn te vgnd vgnd vpwr vpwr znl4 einvp_new
xznl4_1 adn ten vgnd vgnd vpwr vpwr znl4 einvp_new
xznl4_2 adn ten vgnd vgnd vpwr vpwr znl4 einvp_new
xznl4_3 adn ten vgnd vgnd vpwr vpwr znl4 einvp_new
cznl4 znl4 0 5f
xznl1_0 hi te vgnd vgnd vpwr vpwr znl1 einvp_new
xznl1_1 adn ten vgnd vgnd vpwr vpwr znl1 einvp_new
xznl1_2 hi ten vgnd vgnd vpwr vpwr znl1 einvp_new
xznl1_3 hi ten vgnd vgnd vpwr vpwr znl1 einvp_new
cznl1 znl1 0 5f
xzeh4_0 aup te vgnd vgnd vpwr vpwr zeh4 bcr_einvp_1
xzeh4_1 aup ten vgnd vgnd vpwr vpwr zeh4 bcr_einvp_1
xzeh4_2 aup ten vgnd vgnd vpwr vpwr zeh4 bcr_einvp_1
xzeh4_3 aup ten vgnd vgnd vpwr vpwr zeh4 bcr_einvp_1
czeh4 zeh4 0 5f
xzeh1_0 lo te vgnd vgnd vpwr vpwr zeh1 bcr_einvp_1
xzeh1_1 aup ten vgnd vgnd vpwr vpwr zeh1 bcr_einvp_1
xzeh1_2 lo ten vgnd vgnd vpwr vpwr zeh1 bcr_einvp_1
xzeh1_3 lo ten vgnd vgnd vpwr vpwr zeh1 bcr_einvp_1
czeh1 zeh1 0 5f
xzel4_0 adn te vgnd vgnd vpwr vpwr zel4 bcr_einvp_1
xzel4_1 adn ten vgnd vgnd vpwr vpwr zel4 bcr_einvp_1
xzel4_2 adn ten vgnd vgnd vpwr vpwr zel4 bcr_einvp_1
xzel4_3 adn ten vgnd vgnd vpwr vpwr zel4 bcr_einvp_1
czel4 zel4 0 5f
xzel1_0 hi te vgnd vgnd vpwr vpwr zel1 bcr_einvp_1
xzel1_1 adn ten vgnd vgnd vpwr vpwr zel1 bcr_einvp_1
xzel1_2 hi ten vgnd vgnd vpwr vpwr zel1 bcr_einvp_1
xzel1_3 hi ten vgnd vgnd vpwr vpwr zel1 bcr_einvp_1
czel1 zel1 0 5f
.control
set num_threads=1
tran 2p 9n
meas tran b_zoh4 find v(zoh4) at=2.9n
meas tran mx1_zoh4 max v(zoh4) from=3n to=6n
meas tran mn1_zoh4 min v(zoh4) from=3n to=6n
meas tran e1_zoh4 find v(zoh4) at=5.9n
meas tran mx2_zoh4 max v(zoh4) from=6n to=9n
meas tran mn2_zoh4 min v(zoh4) from=6n to=9n
meas tran e2_zoh4 find v(zoh4) at=8.9n
echo "float zoh4 before = $&b_zoh4 edge1 min $&mn1_zoh4 max $&mx1_zoh4 end $&e1_zoh4 edge2 min $&mn2_zoh4 max $&mx2_zoh4 end $&e2_zoh4"
meas tran b_zoh1 find v(zoh1) at=2.9n
meas tran mx1_zoh1 max v(zoh1) from=3n to=6n
meas tran mn1_zoh1 min v(zoh1) from=3n to=6n
meas tran e1_zoh1 find v(zoh1) at=5.9n
meas tran mx2_zoh1 max v(zoh1) from=6n to=9n
meas tran mn2_zoh1 min v(zoh1) from=6n to=9n
meas tran e2_zoh1 find v(zoh1) at=8.9n
echo "float zoh1 before = $&b_zoh1 edge1 min $&mn1_zoh1 max $&mx1_zoh1 end $&e1_zoh1 edge2 min $&mn2_zoh1 max $&mx2_zoh1 end $&e2_zoh1"
meas tran b_zol4 find v(zol4) at=2.9n
meas tran mx1_zol4 max v(zol4) from=3n to=6n
meas tran mn1_zol4 min v(zol4) from=3n to=6n
meas tran e1_zol4 find v(zol4) at=5.9n
meas tran mx2_zol4 max v(zol4) from=6n to=9n
meas tran mn2_zol4 min v(zol4) from=6n to=9n
meas tran e2_zol4 find v(zol4) at=8.9n
echo "float zol4 before = $&b_zol4 edge1 min $&mn1_zol4 max $&mx1_zol4 end $&e1_zol4 edge2 min $&mn2_zol4 max $&mx2_zol4 end $&e2_zol4"
meas tran b_zol1 find v(zol1) at=2.9n
meas tran mx1_zol1 max v(zol1) from=3n to=6n
meas tran mn1_zol1 min v(zol1) from=3n to=6n
meas tran e1_zol1 find v(zol1) at=5.9n
meas tran mx2_zol1 max v(zol1) from=6n to=9n
meas tran mn2_zol1 min v(zol1) from=6n to=9n
meas tran e2_zol1 find v(zol1) at=8.9n
echo "float zol1 before = $&b_zol1 edge1 min $&mn1_zol1 max $&mx1_zol1 end $&e1_zol1 edge2 min $&mn2_zol1 max $&mx2_zol1 end $&e2_zol1"
meas tran b_znh4 find v(znh4) at=2.9n
meas tran mx1_znh4 max v(znh4) from=3n to=6n
meas tran mn1_znh4 min v(znh4) from=3n to=6n
meas tran e1_znh4 find v(znh4) at=5.9n
meas tran mx2_znh4 max v(znh4) from=6n to=9n
meas tran mn2_znh4 min v(znh4) from=6n to=9n
meas tran e2_znh4 find v(znh4) at=8.9n
echo "float znh4 before = $&b_znh4 edge1 min $&mn1_znh4 max $&mx1_znh4 end $&e1_znh4 edge2 min $&mn2_znh4 max $&mx2_znh4 end $&e2_znh4"
meas tran b_znh1 find v(znh1) at=2.9n
meas tran mx1_znh1 max v(znh1) from=3n to=6n
meas tran mn1_znh1 min v(znh1) from=3n to=6n
meas tran e1_znh1 find v(znh1) at=5.9n
meas tran mx2_znh1 max v(znh1) from=6n to=9n
meas tran mn2_znh1 min v(znh1) from=6n to=9n
meas tran e2_znh1 find v(znh1) at=8.9n
echo "float znh1 before = $&b_znh1 edge1 min $&mn1_znh1 max $&mx1_znh1 end $&e1_znh1 edge2 min $&mn2_znh1 max $&mx2_znh1 end $&e2_znh1"
meas tran b_znl4 find v(znl4) at=2.9n
meas tran mx1_znl4 max v(znl4) from=3n to=6n
meas tran mn1_znl4 min v(znl4) from=3n to=6n
meas tran e1_znl4 find v(znl4) at=5.9n
meas tran mx2_znl4 max v(znl4) from=6n to=9n
meas tran mn2_znl4 min v(znl4) from=6n to=9n
meas tran e2_znl4 find v(znl4) at=8.9n
echo "float znl4 before = $&b_znl4 edge1 min $&mn1_znl4 max $&mx1_znl4 end $&e1_znl4 edge2 min $&mn2_znl4 max $&mx2_znl4 end $&e2_znl4"
meas tran b_znl1 find v(znl1) at=2.9n
meas tran mx1_znl1 max v(znl1) from=3n to=6n
meas tran mn1_znl1 min v(znl1) from=3n to=6n
meas tran e1_znl1 find v(znl1) at=5.9n
meas tran mx2_znl1 max v(znl1) from=6n to=9n
meas tran mn2_znl1 min v(znl1) from=6n to=9n
meas tran e2_znl1 find v(znl1) at=8.9n
echo "float znl1 before = $&b_znl1 edge1 min $&mn1_znl1 max $&mx1_znl1 end $&e1_znl1 edge2 min $&mn2_znl1 max $&mx2_znl1 end $&e2_znl1"
meas tran b_zeh4 find v(zeh4) at=2.9n
meas tran mx1_zeh4 max v(zeh4) from=3n to=6n
meas tran mn1_zeh4 min v(zeh4) from=3n to=6n
meas tran e1_zeh4 find v(zeh4) at=5.9n
meas tran mx2_zeh4 max v(zeh4) from=6n to=9n
meas tran mn2_zeh4 min v(zeh4) from=6n to=9n
meas tran e2_zeh4 find v(zeh4) at=8.9n
echo "float zeh4 before = $&b_zeh4 edge1 min $&mn1_zeh4 max $&mx1_zeh4 end $&e1_zeh4 edge2 min $&mn2_zeh4 max $&mx2_zeh4 end $&e2_zeh4"
meas tran b_zeh1 find v(zeh1) at=2.9n
meas tran mx1_zeh1 max v(zeh1) from=3n to=6n
meas tran mn1_zeh1 min v(zeh1) from=3n to=6n
meas tran e1_zeh1 find v(zeh1) at=5.9n
meas tran mx2_zeh1 max v(zeh1) from=6n to=9n
meas tran mn2_zeh1 min v(zeh1) from=6n to=9n
meas tran e2_zeh1 find v(zeh1) at=8.9n
echo "float zeh1 before = $&b_zeh1 edge1 min $&mn1_zeh1 max $&mx1_zeh1 end $&e1_zeh1 edge2 min $&mn2_zeh1 max $&mx2_zeh1 end $&e2_zeh1"
meas tran b_zel4 find v(zel4) at=2.9n
meas tran mx1_zel4 max v(zel4) from=3n to=6n
meas tran mn1_zel4 min v(zel4) from=3n to=6n
meas tran e1_zel4 find v(zel4) at=5.9n
meas tran mx2_zel4 max v(zel4) from=6n to=9n
meas tran mn2_zel4 min v(zel4) from=6n to=9n
meas tran e2_zel4 find v(zel4) at=8.9n
echo "float zel4 before = $&b_zel4 edge1 min $&mn1_zel4 max $&mx1_zel4 end $&e1_zel4 edge2 min $&mn2_zel4 max $&mx2_zel4 end $&e2_zel4"
meas tran b_zel1 find v(zel1) at=2.9n
meas tran mx1_zel1 max v(zel1) from=3n to=6n
meas tran mn1_zel1 min v(zel1) from=3n to=6n
meas tran e1_zel1 find v(zel1) at=5.9n
meas tran mx2_zel1 max v(zel1) from=6n to=9n
meas tran mn2_zel1 min v(zel1) from=6n to=9n
meas tran e2_zel1 find v(zel1) at=8.9n
echo "float zel1 before = $&b_zel1 edge1 min $&mn1_zel1 max $&mx1_zel1 end $&e1_zel1 edge2 min $&mn2_zel1 max $&mx2_zel1 end $&e2_zel1"
.endc
.end

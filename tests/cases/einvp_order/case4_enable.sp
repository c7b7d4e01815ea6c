case 4: enable and disable with A steady, bcr_einvp_1 both orders, 5 fF, tt 1.8 V 25 C
* corners: tt_025C_1v80
.include tests/cases/einvp_order/einvp_orders.spice
.include build/extracted/bcr_einvp_1.spice
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vlo lo 0 0
vhi hi 0 {vdd}
* select moves from driver b to driver a at 1 ns, as when rsel changes
vtea tea 0 pwl(0 0 1n 0 1.1n {vdd})
vteb teb_ 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
* liberty disable: driven level, then 10 kohm to the opposite rail
vted ted 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xzoera lo tea vgnd vgnd vpwr vpwr zoer einvp_old
xzoerb hi teb_ vgnd vgnd vpwr vpwr zoer einvp_old
czoer zoer 0 5f
xzoefa hi tea vgnd vgnd vpwr vpwr zoef einvp_old
xzoefb lo teb_ vgnd vgnd vpwr vpwr zoef einvp_old
czoef zoef 0 5f
xzosha lo tea vgnd vgnd vpwr vpwr zosh einvp_old
xzoshb lo teb_ vgnd vgnd vpwr vpwr zosh einvp_old
czosh zosh 0 5f
xzosla hi tea vgnd vgnd vpwr vpwr zosl einvp_old
xzoslb hi teb_ vgnd vgnd vpwr vpwr zosl einvp_old
czosl zosl 0 5f
xzodh lo ted vgnd vgnd vpwr vpwr zodh einvp_old
czodh zodh 0 5f
rzodh zodh vgnd 10k
xzodl hi ted vgnd vgnd vpwr vpwr zodl einvp_old
czodl zodl 0 5f
rzodl zodl vpwr 10k
xznera lo tea vgnd vgnd vpwr vpwr zner einvp_new
xznerb hi teb_ vgnd vgnd vpwr vpwr zner einvp_new
czner zner 0 5f
xznefa hi tea vgnd vgnd vpwr vpwr znef einvp_new
xznefb lo teb_ vgnd vgnd vpwr vpwr znef einvp_new
cznef znef 0 5f
xznsha lo tea vgnd vgnd vpwr vpwr znsh einvp_new
xznshb lo teb_ vgnd vgnd vpwr vpwr znsh einvp_new
cznsh znsh 0 5f
xznsla hi tea vgnd vgnd vpwr vpwr znsl einvp_new
xznslb hi teb_ vgnd vgnd vpwr vpwr znsl einvp_new
cznsl znsl 0 5f
xzndh lo ted vgnd vgnd vpwr vpwr zndh einvp_new
czndh zndh 0 5f
rzndh zndh vgnd 10k
xzndl hi ted vgnd vgnd vpwr vpwr zndl einvp_new
czndl zndl 0 5f
rzndl zndl vpwr 10k
xzeera lo tea vgnd vgnd vpwr vpwr zeer bcr_einvp_1
xzeerb hi teb_ vgnd vgnd vpwr vpwr zeer bcr_einvp_1
czeer zeer 0 5f
xzeefa hi tea vgnd vgnd vpwr vpwr zeef bcr_einvp_1
xzeefb lo teb_ vgnd vgnd vpwr vpwr zeef bcr_einvp_1
czeef zeef 0 5f
xzesha lo tea vgnd vgnd vpwr vpwr zesh bcr_einvp_1
xzeshb lo teb_ vgnd vgnd vpwr vpwr zesh bcr_einvp_1
czesh zesh 0 5f
xzesla hi tea vgnd vgnd vpwr vpwr zesl bcr_einvp_1
xzeslb hi teb_ vgnd vgnd vpwr vpwr zesl bcr_einvp_1
czesl zesl 0 5f
xzedh lo ted vgnd vgnd vpwr vpwr zedh bcr_einvp_1
czedh zedh 0 5f
rzedh zedh vgnd 10k
xzedl hi ted vgnd vgnd vpwr vpwr zedl bcr_einvp_1
czedl zedl 0 5f
rzedl zedl vpwr 10k
.control
set num_threads=1
tran 1p 4n
meas tran d_zoer trig v(tea) val=0.9 rise=1 targ v(zoer) val=0.9 rise=1
let t = d_zoer*1e12
echo "te zoer ps = $&t"
meas tran d_zoef trig v(tea) val=0.9 rise=1 targ v(zoef) val=0.9 fall=1
let t = d_zoef*1e12
echo "te zoef ps = $&t"
meas tran d_zosh min v(zosh) from=0.9n to=3n
meas tran b_zosh find v(zosh) at=0.9n
meas tran x_zosh max v(zosh) from=0.9n to=3n
echo "sw zosh before $&b_zosh extreme $&d_zosh other $&x_zosh"
meas tran d_zosl max v(zosl) from=0.9n to=3n
meas tran b_zosl find v(zosl) at=0.9n
meas tran x_zosl min v(zosl) from=0.9n to=3n
echo "sw zosl before $&b_zosl extreme $&d_zosl other $&x_zosl"
meas tran v0_zodh find v(zodh) at=0.95n
let lv_zodh = v0_zodh - 0.18
meas tran d_zodh trig v(ted) val=0.9 fall=1 targ v(zodh) val=$&lv_zodh fall=1
echo "driven zodh $&v0_zodh"
let t = d_zodh*1e12
echo "te zodh ps = $&t"
meas tran v0_zodl find v(zodl) at=0.95n
let lv_zodl = v0_zodl + 0.18
meas tran d_zodl trig v(ted) val=0.9 fall=1 targ v(zodl) val=$&lv_zodl rise=1
echo "driven zodl $&v0_zodl"
let t = d_zodl*1e12
echo "te zodl ps = $&t"
meas tran d_zner trig v(tea) val=0.9 rise=1 targ v(zner) val=0.9 rise=1
let t = d_zner*1e12
echo "te zner ps = $&t"
meas tran d_znef trig v(tea) val=0.9 rise=1 targ v(znef) val=0.9 fall=1
let t = d_znef*1e12
echo "te znef ps = $&t"
meas tran d_znsh min v(znsh) from=0.9n to=3n
meas tran b_znsh find v(znsh) at=0.9n
meas tran x_znsh max v(znsh) from=0.9n to=3n
echo "sw znsh before $&b_znsh extreme $&d_znsh other $&x_znsh"
meas tran d_znsl max v(znsl) from=0.9n to=3n
meas tran b_znsl find v(znsl) at=0.9n
meas tran x_znsl min v(znsl) from=0.9n to=3n
echo "sw znsl before $&b_znsl extreme $&d_znsl other $&x_znsl"
meas tran v0_zndh find v(zndh) at=0.95n
let lv_zndh = v0_zndh - 0.18
meas tran d_zndh trig v(ted) val=0.9 fall=1 targ v(zndh) val=$&lv_zndh fall=1
echo "driven zndh $&v0_zndh"
let t = d_zndh*1e12
echo "te zndh ps = $&t"
meas tran v0_zndl find v(zndl) at=0.95n
let lv_zndl = v0_zndl + 0.18
meas tran d_zndl trig v(ted) val=0.9 fall=1 targ v(zndl) val=$&lv_zndl rise=1
echo "driven zndl $&v0_zndl"
let t = d_zndl*1e12
echo "te zndl ps = $&t"
meas tran d_zeer trig v(tea) val=0.9 rise=1 targ v(zeer) val=0.9 rise=1
let t = d_zeer*1e12
echo "te zeer ps = $&t"
meas tran d_zeef trig v(tea) val=0.9 rise=1 targ v(zeef) val=0.9 fall=1
let t = d_zeef*1e12
echo "te zeef ps = $&t"
meas tran d_zesh min v(zesh) from=0.9n to=3n
meas tran b_zesh find v(zesh) at=0.9n
meas tran x_zesh max v(zesh) from=0.9n to=3n
echo "sw zesh before $&b_zesh extreme $&d_zesh other $&x_zesh"
meas tran d_zesl max v(zesl) from=0.9n to=3n
meas tran b_zesl find v(zesl) at=0.9n
meas tran x_zesl min v(zesl) from=0.9n to=3n
echo "sw zesl before $&b_zesl extreme $&d_zesl other $&x_zesl"
meas tran v0_zedh find v(zedh) at=0.95n
let lv_zedh = v0_zedh - 0.18
meas tran d_zedh trig v(ted) val=0.9 fall=1 targ v(zedh) val=$&lv_zedh fall=1
echo "driven zedh $&v0_zedh"
let t = d_zedh*1e12
echo "te zedh ps = $&t"
meas tran v0_zedl find v(zedl) at=0.95n
let lv_zedl = v0_zedl + 0.18
meas tran d_zedl trig v(ted) val=0.9 fall=1 targ v(zedl) val=$&lv_zedl rise=1
echo "driven zedl $&v0_zedl"
let t = d_zedl*1e12
echo "te zedl ps = $&t"
.endc
.end

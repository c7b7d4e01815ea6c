case 3b: floating bus bit, A inputs of all four off drivers toggle ten times
* corners: tt_025C_1v80
.include tests/cases/einvp_order/einvp_orders.spice
.include build/extracted/bcr_einvp_1.spice
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vte te 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vten ten 0 0
va a 0 pulse(0 {vdd} 3n 100p 100p 1.9n 4n 10)
vb b 0 pulse({vdd} 0 3n 100p 100p 1.9n 4n 10)
xnh0 a te vgnd vgnd vpwr vpwr znh einvp_new
xnh1 a ten vgnd vgnd vpwr vpwr znh einvp_new
xnh2 a ten vgnd vgnd vpwr vpwr znh einvp_new
xnh3 a ten vgnd vgnd vpwr vpwr znh einvp_new
cnh znh 0 5f
xnl0 b te vgnd vgnd vpwr vpwr znl einvp_new
xnl1 b ten vgnd vgnd vpwr vpwr znl einvp_new
xnl2 b ten vgnd vgnd vpwr vpwr znl einvp_new
xnl3 b ten vgnd vgnd vpwr vpwr znl einvp_new
cnl znl 0 5f
xeh0 a te vgnd vgnd vpwr vpwr zeh bcr_einvp_1
xeh1 a ten vgnd vgnd vpwr vpwr zeh bcr_einvp_1
xeh2 a ten vgnd vgnd vpwr vpwr zeh bcr_einvp_1
xeh3 a ten vgnd vgnd vpwr vpwr zeh bcr_einvp_1
ceh zeh 0 5f
.control
set num_threads=1
tran 5p 43n
meas tran v0_znh find v(znh) at=2.9n
meas tran v1_znh find v(znh) at=4.9n
meas tran v2_znh find v(znh) at=6.9n
meas tran v3_znh find v(znh) at=10.9n
meas tran v4_znh find v(znh) at=22.9n
meas tran v5_znh find v(znh) at=42.9n
meas tran lo_znh min v(znh) from=3n to=43n
meas tran hi_znh max v(znh) from=3n to=43n
echo "walk znh at 2.9 4.9 6.9 10.9 22.9 42.9 ns: $&v0_znh $&v1_znh $&v2_znh $&v3_znh $&v4_znh $&v5_znh range $&lo_znh $&hi_znh"
meas tran v0_znl find v(znl) at=2.9n
meas tran v1_znl find v(znl) at=4.9n
meas tran v2_znl find v(znl) at=6.9n
meas tran v3_znl find v(znl) at=10.9n
meas tran v4_znl find v(znl) at=22.9n
meas tran v5_znl find v(znl) at=42.9n
meas tran lo_znl min v(znl) from=3n to=43n
meas tran hi_znl max v(znl) from=3n to=43n
echo "walk znl at 2.9 4.9 6.9 10.9 22.9 42.9 ns: $&v0_znl $&v1_znl $&v2_znl $&v3_znl $&v4_znl $&v5_znl range $&lo_znl $&hi_znl"
meas tran v0_zeh find v(zeh) at=2.9n
meas tran v1_zeh find v(zeh) at=4.9n
meas tran v2_zeh find v(zeh) at=6.9n
meas tran v3_zeh find v(zeh) at=10.9n
meas tran v4_zeh find v(zeh) at=22.9n
meas tran v5_zeh find v(zeh) at=42.9n
meas tran lo_zeh min v(zeh) from=3n to=43n
meas tran hi_zeh max v(zeh) from=3n to=43n
echo "walk zeh at 2.9 4.9 6.9 10.9 22.9 42.9 ns: $&v0_zeh $&v1_zeh $&v2_zeh $&v3_zeh $&v4_zeh $&v5_zeh range $&lo_zeh $&hi_zeh"
.endc
.end

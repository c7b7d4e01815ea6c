case 2: bus bit of four drivers, one enabled, three disabled, 5 fF load, tt 1.8 V 25 C
* corners: tt_025C_1v80
.include tests/cases/einvp_order/einvp_orders.spice
.include build/extracted/bcr_einvp_1.spice

vgnd vgnd 0 0
vte1 te1 0 {vdd}
vte0 te0 0 0
vlo lo 0 0
vhi hi 0 {vdd}
va a 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)

* one bus per cell kind and per level on the disabled A inputs
xo0a a te1 vgnd vgnd vpo0 vpo0 zo0 einvp_old
xo0b lo te0 vgnd vgnd vpo0 vpo0 zo0 einvp_old
xo0c lo te0 vgnd vgnd vpo0 vpo0 zo0 einvp_old
xo0d lo te0 vgnd vgnd vpo0 vpo0 zo0 einvp_old
xo1a a te1 vgnd vgnd vpo1 vpo1 zo1 einvp_old
xo1b hi te0 vgnd vgnd vpo1 vpo1 zo1 einvp_old
xo1c hi te0 vgnd vgnd vpo1 vpo1 zo1 einvp_old
xo1d hi te0 vgnd vgnd vpo1 vpo1 zo1 einvp_old
xn0a a te1 vgnd vgnd vpn0 vpn0 zn0 einvp_new
xn0b lo te0 vgnd vgnd vpn0 vpn0 zn0 einvp_new
xn0c lo te0 vgnd vgnd vpn0 vpn0 zn0 einvp_new
xn0d lo te0 vgnd vgnd vpn0 vpn0 zn0 einvp_new
xn1a a te1 vgnd vgnd vpn1 vpn1 zn1 einvp_new
xn1b hi te0 vgnd vgnd vpn1 vpn1 zn1 einvp_new
xn1c hi te0 vgnd vgnd vpn1 vpn1 zn1 einvp_new
xn1d hi te0 vgnd vgnd vpn1 vpn1 zn1 einvp_new
xe0a a te1 vgnd vgnd vpe0 vpe0 ze0 bcr_einvp_1
xe0b lo te0 vgnd vgnd vpe0 vpe0 ze0 bcr_einvp_1
xe0c lo te0 vgnd vgnd vpe0 vpe0 ze0 bcr_einvp_1
xe0d lo te0 vgnd vgnd vpe0 vpe0 ze0 bcr_einvp_1
xe1a a te1 vgnd vgnd vpe1 vpe1 ze1 bcr_einvp_1
xe1b hi te0 vgnd vgnd vpe1 vpe1 ze1 bcr_einvp_1
xe1c hi te0 vgnd vgnd vpe1 vpe1 ze1 bcr_einvp_1
xe1d hi te0 vgnd vgnd vpe1 vpe1 ze1 bcr_einvp_1
vpo0 vpo0 0 {vdd}
vpo1 vpo1 0 {vdd}
vpn0 vpn0 0 {vdd}
vpn1 vpn1 0 {vdd}
vpe0 vpe0 0 {vdd}
vpe1 vpe1 0 {vdd}
* single enabled driver with no disabled neighbours, for reference
xs a te1 vgnd vgnd vps vps zs einvp_old
vps vps 0 {vdd}
xsn a te1 vgnd vgnd vpsn vpsn zsn einvp_new
vpsn vpsn 0 {vdd}
csn zsn 0 5f
xse a te1 vgnd vgnd vpse vpse zse bcr_einvp_1
vpse vpse 0 {vdd}
cse zse 0 5f
cs zs 0 5f
co0 zo0 0 5f
co1 zo1 0 5f
cn0 zn0 0 5f
cn1 zn1 0 5f
ce0 ze0 0 5f
ce1 ze1 0 5f

.control
set num_threads=1
tran 1p 8n
foreach n o0 o1 n0 n1 e0 e1 s sn se
  meas tran tf_$n trig v(a) val=0.9 rise=1 targ v(z$n) val=0.9 fall=1
  meas tran tr_$n trig v(a) val=0.9 fall=1 targ v(z$n) val=0.9 rise=1
  meas tran q_$n integ i(vp$n) from=0.5n to=8n
  let tf = tf_$n*1e12
  let tr = tr_$n*1e12
  let e = -q_$n*1.8*1e15
  echo "bus $n fall_ps = $&tf rise_ps = $&tr energy_fJ = $&e"
end
.endc
.end

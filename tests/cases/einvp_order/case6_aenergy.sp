case 6: energy of one rise and one fall on A of a disabled driver, Z held at a rail
* corners: tt_025C_1v80
.include tests/cases/einvp_order/einvp_orders.spice
.include build/extracted/bcr_einvp_1.spice
vgnd vgnd 0 0
vte0 te0 0 0
vaoh aoh 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
vpoh vpoh 0 {vdd}
vzoh zoh 0 {vdd}
xoh aoh te0 vgnd vgnd vpoh vpoh zoh einvp_old
vaol aol 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
vpol vpol 0 {vdd}
vzol zol 0 0
xol aol te0 vgnd vgnd vpol vpol zol einvp_old
vanh anh 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
vpnh vpnh 0 {vdd}
vznh znh 0 {vdd}
xnh anh te0 vgnd vgnd vpnh vpnh znh einvp_new
vanl anl 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
vpnl vpnl 0 {vdd}
vznl znl 0 0
xnl anl te0 vgnd vgnd vpnl vpnl znl einvp_new
vaeh aeh 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
vpeh vpeh 0 {vdd}
vzeh zeh 0 {vdd}
xeh aeh te0 vgnd vgnd vpeh vpeh zeh bcr_einvp_1
vael ael 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
vpel vpel 0 {vdd}
vzel zel 0 0
xel ael te0 vgnd vgnd vpel vpel zel bcr_einvp_1
.control
set num_threads=1
tran 1p 7n
meas tran qa_oh integ i(vaoh) from=0.5n to=7n
meas tran qp_oh integ i(vpoh) from=0.5n to=7n
meas tran qz_oh integ i(vzoh) from=0.5n to=7n
meas tran ia_oh integ i(vaoh) from=0.5n to=3.5n
let ea = -ia_oh*1.8e15
let ep = -qp_oh*1.8e15
let qz = qz_oh*1e15
echo "atoggle oh A_rise_fJ $&ea supply_fJ $&ep net_charge_into_Z_fC $&qz"
meas tran qa_ol integ i(vaol) from=0.5n to=7n
meas tran qp_ol integ i(vpol) from=0.5n to=7n
meas tran qz_ol integ i(vzol) from=0.5n to=7n
meas tran ia_ol integ i(vaol) from=0.5n to=3.5n
let ea = -ia_ol*1.8e15
let ep = -qp_ol*1.8e15
let qz = qz_ol*1e15
echo "atoggle ol A_rise_fJ $&ea supply_fJ $&ep net_charge_into_Z_fC $&qz"
meas tran qa_nh integ i(vanh) from=0.5n to=7n
meas tran qp_nh integ i(vpnh) from=0.5n to=7n
meas tran qz_nh integ i(vznh) from=0.5n to=7n
meas tran ia_nh integ i(vanh) from=0.5n to=3.5n
let ea = -ia_nh*1.8e15
let ep = -qp_nh*1.8e15
let qz = qz_nh*1e15
echo "atoggle nh A_rise_fJ $&ea supply_fJ $&ep net_charge_into_Z_fC $&qz"
meas tran qa_nl integ i(vanl) from=0.5n to=7n
meas tran qp_nl integ i(vpnl) from=0.5n to=7n
meas tran qz_nl integ i(vznl) from=0.5n to=7n
meas tran ia_nl integ i(vanl) from=0.5n to=3.5n
let ea = -ia_nl*1.8e15
let ep = -qp_nl*1.8e15
let qz = qz_nl*1e15
echo "atoggle nl A_rise_fJ $&ea supply_fJ $&ep net_charge_into_Z_fC $&qz"
meas tran qa_eh integ i(vaeh) from=0.5n to=7n
meas tran qp_eh integ i(vpeh) from=0.5n to=7n
meas tran qz_eh integ i(vzeh) from=0.5n to=7n
meas tran ia_eh integ i(vaeh) from=0.5n to=3.5n
let ea = -ia_eh*1.8e15
let ep = -qp_eh*1.8e15
let qz = qz_eh*1e15
echo "atoggle eh A_rise_fJ $&ea supply_fJ $&ep net_charge_into_Z_fC $&qz"
meas tran qa_el integ i(vael) from=0.5n to=7n
meas tran qp_el integ i(vpel) from=0.5n to=7n
meas tran qz_el integ i(vzel) from=0.5n to=7n
meas tran ia_el integ i(vael) from=0.5n to=3.5n
let ea = -ia_el*1.8e15
let ep = -qp_el*1.8e15
let qz = qz_el*1e15
echo "atoggle el A_rise_fJ $&ea supply_fJ $&ep net_charge_into_Z_fC $&qz"
.endc
.end

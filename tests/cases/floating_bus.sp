* four disabled bcr_einvp_1 drivers on one net into a kit inverter
* corners: tt_025C_1v80
.include build/extracted/bcr_einvp_1.spice
.include $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option scale=1e-6
vdd vpwr 0 1.8
vte te 0 0
va0 a0 0 0
va1 a1 0 1.8
x0 a0 te 0 0 vpwr vpwr bus bcr_einvp_1
x1 a1 te 0 0 vpwr vpwr bus bcr_einvp_1
x2 a0 te 0 0 vpwr vpwr bus bcr_einvp_1
x3 a1 te 0 0 vpwr vpwr bus bcr_einvp_1
xinv bus 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
.ic v(bus)=0
.control
set num_threads=1
tran 10u 20m uic
meas tran vbus_1ms find v(bus) at=1m
meas tran vbus_20ms find v(bus) at=20m
meas tran ivdd_20ms find i(vdd) at=20m
op
print v(bus) i(vdd)
.endc
.end

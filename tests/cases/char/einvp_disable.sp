bcr_einvp_1 extracted: TE falls and Z moves 10% of VDD towards a 10 kOhm resistor to the other rail
* The grid point is slew 0.0531 ns and load 4.60466 fF, the third of each index. X0 drives Z high
* (A low) against a resistor to ground, X1 drives it low (A high) against one to VPWR. Each time
* is read as two absolute crossing times, the TE crossing and the Z crossing, and subtracted.
.include build/extracted/bcr_einvp_1.spice
.csparam vdd={vdd}
.param ramp={0.0531n/0.6}

vpwr vpwr 0 {vdd}
vte te 0 pwl(0 {vdd} 1n {vdd} {1n+ramp} 0)
vhigh high 0 {vdd}
x0 0 te 0 0 vpwr vpwr z0 bcr_einvp_1
x1 high te 0 0 vpwr vpwr z1 bcr_einvp_1
c0 z0 0 4.60466f
c1 z1 0 4.60466f
r0 z0 0 10k
r1 z1 vpwr 10k

.control
tran 1p 6n 0 2p
let half = vdd/2
meas tran te_at when v(te)=$&half fall=1
meas tran z0_start find v(z0) at=1n
meas tran z1_start find v(z1) at=1n
let z0_mark = z0_start - 0.1*vdd
let z1_mark = z1_start + 0.1*vdd
meas tran z0_at when v(z0)=$&z0_mark fall=1 td=1n
meas tran z1_at when v(z1)=$&z1_mark rise=1 td=1n
let one_to_z = z0_at - te_at
let zero_to_z = z1_at - te_at
echo "bitcalm one_to_z = $&one_to_z"
echo "bitcalm zero_to_z = $&zero_to_z"
.endc
.end

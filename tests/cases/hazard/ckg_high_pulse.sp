bcr_dffcg_1 extracted: ckg in the low phase after a slow high-phase D pulse, with Q = 0
* corners: tt_025C_1v80
* The case of the hazard bench with the highest ckg at tt: a 0.01 ns CLK slew, and a D pulse with
* a 1.5 ns slew (2.5 ns ramp) whose 50% points are 4.0 and 4.8 ns after the rising edge. The
* pulse is narrower than its ramp, so it turns at 4.4 ns, 0.66 of VDD up, and falls at the same
* slope. CLK rises at 5 ns to capture D = 0, then at 15 ns, the edge of the case, and falls at
* 20 ns. The deck is written by hand, apart from the bench's stimulus code.
.include build/extracted/bcr_dffcg_1.spice
.csparam vdd={vdd}

vclk clk 0 pwl(0 0 4.99167n 0 5.00833n {vdd} 9.99167n {vdd} 10.00833n 0 14.99167n 0 15.00833n {vdd}
+ 19.99167n {vdd} 20.00833n 0 24.99167n 0 25.00833n {vdd})
vd d 0 pwl(0 0 17.75n 0 19.4n {0.66*vdd} 21.05n 0)
vpwr vpwr 0 {vdd}
xdut clk d 0 0 vpwr vpwr q bcr_dffcg_1
cq q 0 5f

.control
tran 1p 26n 0 10p
meas tran peak max v(xdut.ckg) from=20.01n to=24.99n
meas tran qmax max v(q) from=5.5n to=26n
let share = 100*peak/vdd
echo "bitcalm ckg_pct = $&share"
echo "bitcalm q_max = $&qmax"
.endc
.end

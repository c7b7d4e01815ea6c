bcr_mux2_1 extracted: A0 to X at the reference point (0.0531 ns, 3.5 fF), S low, A1 low and high
.include build/extracted/bcr_mux2_1.spice
.csparam vdd={vdd}
.param ramp={0.0531n/0.6}

vpwr vpwr 0 {vdd}
va0 a0 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 6n {vdd} {6n+ramp} 0)
vhigh high 0 {vdd}

* X0 has A1 low, X1 has A1 high; S is low in both
x0 a0 0 0 0 0 vpwr vpwr x0 bcr_mux2_1
x1 a0 high 0 0 0 vpwr vpwr x1 bcr_mux2_1
c0 x0 0 3.5f
c1 x1 0 3.5f

.control
tran 1p 11n 0 2p
let half = vdd/2
meas tran rise0 trig v(a0) val=$&half rise=1 targ v(x0) val=$&half rise=1
meas tran rise1 trig v(a0) val=$&half rise=1 targ v(x1) val=$&half rise=1
meas tran fall0 trig v(a0) val=$&half fall=1 targ v(x0) val=$&half fall=1
meas tran fall1 trig v(a0) val=$&half fall=1 targ v(x1) val=$&half fall=1
echo "bitcalm rise0 = $&rise0"
echo "bitcalm rise1 = $&rise1"
echo "bitcalm fall0 = $&fall0"
echo "bitcalm fall1 = $&fall1"
.endc
.end

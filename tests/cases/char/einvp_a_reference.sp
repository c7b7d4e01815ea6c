bcr_einvp_1 extracted: A to Z at the reference point (0.0531 ns, 3.5 fF), TE high
.include build/extracted/bcr_einvp_1.spice
.csparam vdd={vdd}
.param ramp={0.0531n/0.6}

vpwr vpwr 0 {vdd}
va a 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 6n {vdd} {6n+ramp} 0)
x0 a vpwr 0 0 vpwr vpwr z bcr_einvp_1
cz z 0 3.5f

.control
tran 1p 11n 0 2p
let half = vdd/2
meas tran fall trig v(a) val=$&half rise=1 targ v(z) val=$&half fall=1
meas tran rise trig v(a) val=$&half fall=1 targ v(z) val=$&half rise=1
echo "bitcalm rise = $&rise"
echo "bitcalm fall = $&fall"
.endc
.end

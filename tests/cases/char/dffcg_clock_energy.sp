bcr_dffcg_1 extracted: CLK rise and fall energy with D held equal to Q, slew 0.0531 ns, 3.5 fF
* X0 holds D = Q = 0 and X1 holds D = Q = 1, each on its own supply. Both start from zero node
* voltages, and a CLK pulse from 1 to 3 ns captures D. The measured edges start at 6 and 12 ns.
* Each energy is the supply's charge over its 6 ns window times VDD, less the current of the
* window's last 0.2 ns over the whole window.
.include build/extracted/bcr_dffcg_1.spice
.csparam vdd={vdd}
.param ramp={0.0531n/0.6}

vclk clk 0 pwl(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0 6n 0 {6n+ramp} {vdd} 12n {vdd} {12n+ramp} 0)
vhigh high 0 {vdd}
vp0 p0 0 {vdd}
vp1 p1 0 {vdd}
x0 clk 0 0 0 p0 p0 q0 bcr_dffcg_1
x1 clk high 0 0 p1 p1 q1 bcr_dffcg_1
c0 q0 0 3.5f
c1 q1 0 3.5f

.control
tran 1p 18n 0 10p uic
meas tran q0r integ i(vp0) from=6n to=12n
meas tran i0r avg i(vp0) from=11.8n to=12n
meas tran q0f integ i(vp0) from=12n to=18n
meas tran i0f avg i(vp0) from=17.8n to=18n
meas tran q1r integ i(vp1) from=6n to=12n
meas tran i1r avg i(vp1) from=11.8n to=12n
meas tran q1f integ i(vp1) from=12n to=18n
meas tran i1f avg i(vp1) from=17.8n to=18n
meas tran end0 find v(q0) at=17.9n
meas tran end1 find v(q1) at=17.9n
let rise0 = -vdd*(q0r - i0r*6n)
let fall0 = -vdd*(q0f - i0f*6n)
let rise1 = -vdd*(q1r - i1r*6n)
let fall1 = -vdd*(q1f - i1f*6n)
echo "bitcalm rise0 = $&rise0"
echo "bitcalm fall0 = $&fall0"
echo "bitcalm rise1 = $&rise1"
echo "bitcalm fall1 = $&fall1"
echo "bitcalm end0 = $&end0"
echo "bitcalm end1 = $&end1"
.endc
.end

bcr_dffcg_1 extracted: a CLK low pulse of the Liberty's least width captures, at three CLK slews
* X0, X1 and X2 see CLK slews of 0.01, 0.5 and 1.5 ns. CLK rises at 1 ns and captures D = 0, D
* rises at 3.7 ns while CLK is high, and CLK then falls and rises again with its rising 50% point
* at 10 ns plus half a ramp. The low pulse's 50% width is w0, w1 or w2; a pulse narrower than its
* ramps turns before reaching VGND. tests/test_char_decks.py sets the widths from the Liberty.
* Q is read at 7 ns, before the widest pulse begins: at ss_n40C_1v60 it stays near 0.5 V for some
* nanoseconds after the start from zero node voltages.
.include build/extracted/bcr_dffcg_1.spice
.csparam vdd={vdd}
.param w0=1n w1=1n w2=1n
.param f0={0.01n/0.6} f1={0.5n/0.6} f2={1.5n/0.6}
* the turn of a narrow pulse, as a share of the swing below VDD
.param d0={min(1, (f0+w0)/(2*f0))} d1={min(1, (f1+w1)/(2*f1))} d2={min(1, (f2+w2)/(2*f2))}

vd d 0 pwl(0 0 3.7n 0 3.72n {vdd})
vc0 c0 0 pwl(0 0 1n 0 1.02n {vdd} {10n-w0} {vdd} {10n-w0+d0*f0} {vdd*(1-d0)} {10n+f0-d0*f0} {vdd*(1-d0)} {10n+f0} {vdd})
vc1 c1 0 pwl(0 0 1n 0 1.02n {vdd} {10n-w1} {vdd} {10n-w1+d1*f1} {vdd*(1-d1)} {10n+f1-d1*f1} {vdd*(1-d1)} {10n+f1} {vdd})
vc2 c2 0 pwl(0 0 1n 0 1.02n {vdd} {10n-w2} {vdd} {10n-w2+d2*f2} {vdd*(1-d2)} {10n+f2-d2*f2} {vdd*(1-d2)} {10n+f2} {vdd})
vpwr vpwr 0 {vdd}
x0 c0 d 0 0 vpwr vpwr q0 bcr_dffcg_1
x1 c1 d 0 0 vpwr vpwr q1 bcr_dffcg_1
x2 c2 d 0 0 vpwr vpwr q2 bcr_dffcg_1
cq0 q0 0 3.5f
cq1 q1 0 3.5f
cq2 q2 0 3.5f

.control
tran 1p 18n 0 10p uic
meas tran start0 find v(q0) at=7n
meas tran start1 find v(q1) at=7n
meas tran start2 find v(q2) at=7n
meas tran end0 find v(q0) at=17.9n
meas tran end1 find v(q1) at=17.9n
meas tran end2 find v(q2) at=17.9n
echo "bitcalm start0 = $&start0"
echo "bitcalm start1 = $&start1"
echo "bitcalm start2 = $&start2"
echo "bitcalm end0 = $&end0"
echo "bitcalm end1 = $&end1"
echo "bitcalm end2 = $&end2"
.endc
.end

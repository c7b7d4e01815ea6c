bcr_dffcg_1 extracted: CLK pulses of the Liberty's least widths capture D = 0 and D = 1
* Instance NKV sees CLK slew K (0.01, 0.5 or 1.5 ns) and captures V at the CLK rising edge whose
* 50% point lies at 12 ns. N is h for a high pulse of width hK after that edge, l for a low pulse
* of width lK before it, and r for a wide clock whose delay the other two are held to. A first
* rising edge near 2 ns captures the other value. D moves to V with a 0.05 ns slew at 9 ns, in the
* low phase, for h and r, and at 4.5 ns, while CLK is high, for l. A pulse narrower than its ramps
* turns before reaching the other rail. tests/test_char_decks.py sets the widths from the Liberty.
.include build/extracted/bcr_dffcg_1.spice
.csparam vdd={vdd}
.param h0=1n h1=1n h2=1n l0=1n l1=1n l2=1n
.param f0={0.01n/0.6} f1={0.5n/0.6} f2={1.5n/0.6} fd={0.05n/0.6}
* the turn of a narrow pulse, as a share of the swing
.param dh0={min(1, (f0+h0)/(2*f0))} dh1={min(1, (f1+h1)/(2*f1))} dh2={min(1, (f2+h2)/(2*f2))}
.param dl0={min(1, (f0+l0)/(2*f0))} dl1={min(1, (f1+l1)/(2*f1))} dl2={min(1, (f2+l2)/(2*f2))}

* wide clock, high pulse and low pulse at each slew
vcr0 cr0 0 pwl(0 0 {2n-f0/2} 0 {2n+f0/2} {vdd} {7n-f0/2} {vdd} {7n+f0/2} 0 {12n-f0/2} 0 {12n+f0/2} {vdd})
vcr1 cr1 0 pwl(0 0 {2n-f1/2} 0 {2n+f1/2} {vdd} {7n-f1/2} {vdd} {7n+f1/2} 0 {12n-f1/2} 0 {12n+f1/2} {vdd})
vcr2 cr2 0 pwl(0 0 {2n-f2/2} 0 {2n+f2/2} {vdd} {7n-f2/2} {vdd} {7n+f2/2} 0 {12n-f2/2} 0 {12n+f2/2} {vdd})
vch0 ch0 0 pwl(0 0 {2n-f0/2} 0 {2n+f0/2} {vdd} {7n-f0/2} {vdd} {7n+f0/2} 0 {12n-f0/2} 0
+ {12n-f0/2+dh0*f0} {dh0*vdd} {12n+f0/2+h0-dh0*f0+1f} {dh0*vdd} {12n+f0/2+h0+1f} 0)
vch1 ch1 0 pwl(0 0 {2n-f1/2} 0 {2n+f1/2} {vdd} {7n-f1/2} {vdd} {7n+f1/2} 0 {12n-f1/2} 0
+ {12n-f1/2+dh1*f1} {dh1*vdd} {12n+f1/2+h1-dh1*f1+1f} {dh1*vdd} {12n+f1/2+h1+1f} 0)
vch2 ch2 0 pwl(0 0 {2n-f2/2} 0 {2n+f2/2} {vdd} {7n-f2/2} {vdd} {7n+f2/2} 0 {12n-f2/2} 0
+ {12n-f2/2+dh2*f2} {dh2*vdd} {12n+f2/2+h2-dh2*f2+1f} {dh2*vdd} {12n+f2/2+h2+1f} 0)
vcl0 cl0 0 pwl(0 0 {2n-f0/2} 0 {2n+f0/2} {vdd} {12n-f0/2-l0} {vdd}
+ {12n-f0/2-l0+dl0*f0} {vdd*(1-dl0)} {12n+f0/2-dl0*f0+1f} {vdd*(1-dl0)} {12n+f0/2+1f} {vdd})
vcl1 cl1 0 pwl(0 0 {2n-f1/2} 0 {2n+f1/2} {vdd} {12n-f1/2-l1} {vdd}
+ {12n-f1/2-l1+dl1*f1} {vdd*(1-dl1)} {12n+f1/2-dl1*f1+1f} {vdd*(1-dl1)} {12n+f1/2+1f} {vdd})
vcl2 cl2 0 pwl(0 0 {2n-f2/2} 0 {2n+f2/2} {vdd} {12n-f2/2-l2} {vdd}
+ {12n-f2/2-l2+dl2*f2} {vdd*(1-dl2)} {12n+f2/2-dl2*f2+1f} {vdd*(1-dl2)} {12n+f2/2+1f} {vdd})

* D in the low phase (late) and in the high phase (early), to 1 and to 0
vlate1 late1 0 pwl(0 0 9n 0 {9n+fd} {vdd})
vlate0 late0 0 pwl(0 {vdd} 9n {vdd} {9n+fd} 0)
vearly1 early1 0 pwl(0 0 4.5n 0 {4.5n+fd} {vdd})
vearly0 early0 0 pwl(0 {vdd} 4.5n {vdd} {4.5n+fd} 0)
vpwr vpwr 0 {vdd}

xr00 cr0 late0 0 0 vpwr vpwr qr00 bcr_dffcg_1
xr01 cr0 late1 0 0 vpwr vpwr qr01 bcr_dffcg_1
xr10 cr1 late0 0 0 vpwr vpwr qr10 bcr_dffcg_1
xr11 cr1 late1 0 0 vpwr vpwr qr11 bcr_dffcg_1
xr20 cr2 late0 0 0 vpwr vpwr qr20 bcr_dffcg_1
xr21 cr2 late1 0 0 vpwr vpwr qr21 bcr_dffcg_1
xh00 ch0 late0 0 0 vpwr vpwr qh00 bcr_dffcg_1
xh01 ch0 late1 0 0 vpwr vpwr qh01 bcr_dffcg_1
xh10 ch1 late0 0 0 vpwr vpwr qh10 bcr_dffcg_1
xh11 ch1 late1 0 0 vpwr vpwr qh11 bcr_dffcg_1
xh20 ch2 late0 0 0 vpwr vpwr qh20 bcr_dffcg_1
xh21 ch2 late1 0 0 vpwr vpwr qh21 bcr_dffcg_1
xl00 cl0 early0 0 0 vpwr vpwr ql00 bcr_dffcg_1
xl01 cl0 early1 0 0 vpwr vpwr ql01 bcr_dffcg_1
xl10 cl1 early0 0 0 vpwr vpwr ql10 bcr_dffcg_1
xl11 cl1 early1 0 0 vpwr vpwr ql11 bcr_dffcg_1
xl20 cl2 early0 0 0 vpwr vpwr ql20 bcr_dffcg_1
xl21 cl2 early1 0 0 vpwr vpwr ql21 bcr_dffcg_1
cr00 qr00 0 3.5f
cr01 qr01 0 3.5f
cr10 qr10 0 3.5f
cr11 qr11 0 3.5f
cr20 qr20 0 3.5f
cr21 qr21 0 3.5f
ch00 qh00 0 3.5f
ch01 qh01 0 3.5f
ch10 qh10 0 3.5f
ch11 qh11 0 3.5f
ch20 qh20 0 3.5f
ch21 qh21 0 3.5f
cl00 ql00 0 3.5f
cl01 ql01 0 3.5f
cl10 ql10 0 3.5f
cl11 ql11 0 3.5f
cl20 ql20 0 3.5f
cl21 ql21 0 3.5f

* Q before the edge (10.7 ns, before the slowest ramp starts), its VDD/2 crossing towards V after
* that, or -1, and Q at the end
.control
tran 1p 18n 0 20p uic
let half = vdd/2
foreach n r00 r10 r20 h00 h10 h20 l00 l10 l20
  let t$n = -1
  meas tran t$n when v(q$n)=$&half fall=1 td=10.7n
end
foreach n r01 r11 r21 h01 h11 h21 l01 l11 l21
  let t$n = -1
  meas tran t$n when v(q$n)=$&half rise=1 td=10.7n
end
foreach n r00 r10 r20 h00 h10 h20 l00 l10 l20 r01 r11 r21 h01 h11 h21 l01 l11 l21
  meas tran s$n find v(q$n) at=10.7n
  meas tran e$n find v(q$n) at=17.9n
  let found = t$n
  echo "bitcalm t$n = $&found"
  let found = s$n
  echo "bitcalm s$n = $&found"
  let found = e$n
  echo "bitcalm e$n = $&found"
end
.endc
.end

bcr_dffcg_1 extracted: start from the DC operating point and from a supply ramp with CLK low, D edges before the clock starts, first captures
.include build/extracted/bcr_dffcg_1.spice
.csparam vdd={vdd}

vgnd vgnd 0 0

* CLK is low from the operating point until its first rising edge at 400 ns, then runs at 10 ns
* (rises at 400 + 10 k ns, falls 5 ns later, 100 ps ramps).
vclk clk 0 pulse(0 {vdd} 400n 100p 100p 4.9n 10n)

* o0 and o1 start from the operating point with D at 0 and 1 on a steady supply, with nothing
* set, so the operating point picks the state. e0 and e1 are the same with a nodeset of Q = D,
* which leaves ckg to the keeper. r0 and r1 have a supply that ramps from 0 V over 100 ns, with D
* at 0 and D following the supply. Every flop sees D go to the other level at 200 ns, come back at
* 300 ns and go again at 350 ns, all while CLK is low, so at the first rising edge (400 ns) D is
* the other level and Q must take it. D comes back at 422 ns and the edge at 430 ns takes it.
vpo0 po0 0 {vdd}
vpo1 po1 0 {vdd}
vpe0 pe0 0 {vdd}
vpe1 pe1 0 {vdd}
vpr0 pr0 0 pwl(0 0 100n {vdd})
vpr1 pr1 0 pwl(0 0 100n {vdd})
vd0 d0 0 pwl(0 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0 350n 0 350.1n {vdd} 422n {vdd} 422.1n 0)
vd1 d1 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0 422n 0 422.1n {vdd})
vdr1 dr1 0 pwl(0 0 100n {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0 422n 0 422.1n {vdd})

xo0 clk d0 vgnd vgnd po0 po0 qo0 bcr_dffcg_1
xo1 clk d1 vgnd vgnd po1 po1 qo1 bcr_dffcg_1
xe0 clk d0 vgnd vgnd pe0 pe0 qe0 bcr_dffcg_1
xe1 clk d1 vgnd vgnd pe1 pe1 qe1 bcr_dffcg_1
xr0 clk d0 vgnd vgnd pr0 pr0 qr0 bcr_dffcg_1
xr1 clk dr1 vgnd vgnd pr1 pr1 qr1 bcr_dffcg_1
cqo0 qo0 0 5f
cqo1 qo1 0 5f
cqe0 qe0 0 5f
cqe1 qe1 0 5f
cqr0 qr0 0 5f
cqr1 qr1 0 5f
.option noinit
.nodeset v(xe0.m1)={vdd} v(xe0.s1)=0 v(xe1.m1)=0 v(xe1.s1)={vdd}

.control
set norefvalue
tran 10p 440n 0 10p
let half = vdd/2

* levels at the operating point, at 190 ns (before the D edges) and at 399 ns (before the first
* edge), the ckg range and the Q moves while CLK is low, and Q after the first two edges
foreach m o0 o1 e0 e1 r0 r1
  foreach n ckg ckgb eq m1 s1
    meas tran {$n}_at_0 find v(x{$m}.{$n}) at=0 > /dev/null
    meas tran {$n}_at_190 find v(x{$m}.{$n}) at=190n > /dev/null
    meas tran {$n}_at_399 find v(x{$m}.{$n}) at=399n > /dev/null
  end
  meas tran q_at_0 find v(q{$m}) at=0 > /dev/null
  meas tran q_at_190 find v(q{$m}) at=190n > /dev/null
  meas tran q_at_399 find v(q{$m}) at=399n > /dev/null
  meas tran q_at_405 find v(q{$m}) at=404.9n > /dev/null
  meas tran q_at_435 find v(q{$m}) at=434.9n > /dev/null
  meas tran ckg_min_100_190 min v(x{$m}.ckg) from=100n to=190n > /dev/null
  meas tran ckg_max_100_190 max v(x{$m}.ckg) from=100n to=190n > /dev/null
  meas tran ckg_min_190_399 min v(x{$m}.ckg) from=190n to=399n > /dev/null
  meas tran ckg_max_190_399 max v(x{$m}.ckg) from=190n to=399n > /dev/null
  meas tran q_move_100_190 pp v(q{$m}) from=100n to=190n > /dev/null
  meas tran q_move_190_399 pp v(q{$m}) from=190n to=399.9n > /dev/null
  meas tran s1_move_190_399 pp v(x{$m}.s1) from=190n to=399.9n > /dev/null
  meas tran iend find i(vp{$m}) at=190n > /dev/null
  let cq_400 = -1e30
  let cq_430 = -1e30
  meas tran cq_400 trig v(clk) val=$&half rise=1 targ v(q{$m}) val=$&half td=399n cross=1 > /dev/null
  meas tran cq_430 trig v(clk) val=$&half rise=4 targ v(q{$m}) val=$&half td=429n cross=1 > /dev/null
  echo "levels of {$m} in mV"
  foreach f ckg_at_0 ckgb_at_0 eq_at_0 m1_at_0 s1_at_0 q_at_0 ckg_at_190 ckgb_at_190 q_at_190 ckg_at_399 ckgb_at_399 m1_at_399 s1_at_399 q_at_399 ckg_min_100_190 ckg_max_100_190 ckg_min_190_399 ckg_max_190_399 q_move_100_190 q_move_190_399 s1_move_190_399 q_at_405 q_at_435
    let value = $f*1e3
    echo "{$m}_{$f} = $&value"
  end
  let value = -iend*1e9
  echo "{$m}_supply_na_at_190 = $&value"
  foreach f cq_400 cq_430
    let value = $f
    if (value > 0) & (value < 4.9e-9)
      let value = value*1e12
      echo "{$m}_{$f}_ps = $&value"
    else
      echo "{$m}_{$f}_ps = no Q edge in the high phase"
    end
  end
end
.endc
.end

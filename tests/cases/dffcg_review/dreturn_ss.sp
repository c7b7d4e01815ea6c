bcr_dffcg_1 review: D returns to Q near the CLK rising edge after ckg has risen, drawn comparator on Q against the planned one on s1 and s2, ss 1.6 V 100 C
* corners: ss_100C_1v60
.include tests/cases/dffcg_review/dffcg_variants.spice
.param lead=1e-9
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* CLK falls at 5 ns and 15 ns and rises at 10 ns and 20 ns, 100 ps edges. D differs from Q from the
* start, so ckg rises after 5 ns, until its edge, which starts lead seconds before the 10 ns rising
* edge (after it when negative).
vclk clk 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd})
vdp dp 0 pwl(0 {vdd} {1e-8-lead} {vdd} {1.01e-8-lead} 0)
vdn dn 0 pwl(0 0 {1e-8-lead} 0 {1.01e-8-lead} {vdd})

* d is the drawn cell, s the planned comparator on the drawn gate and keeper,
* p starts with Q = 0 and n with Q = 1
xdp clk dp vgnd vgnd vpwr vpwr qdp dffcg_split
xsp clk dp vgnd vgnd vpwr vpwr qsp dffcg_plan wpe=0.84 lk=2.5
xdn clk dn vgnd vgnd vpwr vpwr qdn dffcg_split
xsn clk dn vgnd vgnd vpwr vpwr qsn dffcg_plan wpe=0.84 lk=2.5
cqdp qdp 0 5f
cqsp qsp 0 5f
cqdn qdn 0 5f
cqsn qsn 0 5f
.nodeset v(xdp.m1)={vdd} v(xdp.s1)=0 v(xdp.ckg)=0 v(xsp.m1)={vdd} v(xsp.s1)=0 v(xsp.ckg)=0
+ v(xdn.m1)=0 v(xdn.s1)={vdd} v(xdn.ckg)=0 v(xsn.m1)=0 v(xsn.s1)={vdd} v(xsn.ckg)=0

.control
set num_threads=1
let half = vdd/2

* per flop: largest Q move before the edge, Q after the 10 ns and the 20 ns edge, clock-to-Q at
* 10 ns, count of Q crossings, ckg peak while CLK is high, ckg in the low phase before the edge
foreach ps 4900 4800 4700 4600 4500 4400 4300 4290 4280 4270 4260 4250 4240 4230 4220 4210 4200 4000 3000 2000 1500 1000 800 600 400 300 200 150 100 50 0 -50 -100 -150 -200 -300 -400 -600
  let lead_s = $ps*1e-12
  alterparam lead = $&lead_s
  reset
  tran 5p 26n 0 5p
  foreach m dp sp dn sn
    meas tran qmax max v(q{$m}) from=5n to=10.05n
    meas tran qmin min v(q{$m}) from=5n to=10.05n
    meas tran q0 find v(q{$m}) at=4n
    let qpre = qmax - qmin
    meas tran q1 find v(q{$m}) at=14.9n
    meas tran q2 find v(q{$m}) at=25.9n
    let tcq = -1
    meas tran tcq trig v(clk) val=$&half rise=1 targ v(q{$m}) val=$&half td=10n cross=1
    let tcq_ps = tcq*1e12
    let nx = 0
    let k = 1
    while k le 3
      let tx = -1
      meas tran tx when v(q{$m})=$&half cross=$&k
      if tx gt 0
        let nx = k
      end
      let k = k + 1
    end
    meas tran ckghi max v(x{$m}.ckg) from=10.4n to=14.9n
    meas tran ckglo max v(x{$m}.ckg) from=5.05n to=10.05n
    meas tran ckgedge find v(x{$m}.ckg) at=10n
    let tmid = -1
    meas tran tmid when v(x{$m}.ckg)=$&half rise=1
    echo "lead_ps = $ps $m q_pre_move = $&qpre q_at_15 = $&q1 q_at_26 = $&q2 cq_ps = $&tcq_ps crossings = $&nx ckg_high_phase = $&ckghi ckg_low_phase_peak = $&ckglo ckg_at_edge = $&ckgedge ckg_half_at = $&tmid"
  end
end
.endc
.end

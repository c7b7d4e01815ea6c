bcr_dffcg_1 review: D edges near the CLK rising edge on the netlist that signoff extract writes, tt 1.8 V 25 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/bcr_dffcg_1.spice
.temp 25
.param vdd=1.8
.param lead=1e-9
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* CLK falls at 5 ns and 15 ns and rises at 10 ns and 20 ns, 100 ps edges. Each D edge starts lead
* seconds before the 10 ns rising edge (after it when negative). In the a flops D equals Q until
* the edge (setup), in the r flops D differs from Q until the edge and returns to it (hold).
vclk clk 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd})
vdrise drise 0 pwl(0 0 {1e-8-lead} 0 {1.01e-8-lead} {vdd})
vdfall dfall 0 pwl(0 {vdd} {1e-8-lead} {vdd} {1.01e-8-lead} 0)

* p starts with Q = 0 and n with Q = 1
xap clk drise vgnd vgnd vpwr vpwr qap bcr_dffcg_1
xan clk dfall vgnd vgnd vpwr vpwr qan bcr_dffcg_1
xrp clk dfall vgnd vgnd vpwr vpwr qrp bcr_dffcg_1
xrn clk drise vgnd vgnd vpwr vpwr qrn bcr_dffcg_1
cqap qap 0 5f
cqan qan 0 5f
cqrp qrp 0 5f
cqrn qrn 0 5f
.nodeset v(xap.m1)={vdd} v(xap.s1)=0 v(xap.ckg)=0 v(xan.m1)=0 v(xan.s1)={vdd} v(xan.ckg)=0
+ v(xrp.m1)={vdd} v(xrp.s1)=0 v(xrp.ckg)=0 v(xrn.m1)=0 v(xrn.s1)={vdd} v(xrn.ckg)=0

.control
set num_threads=1
let half = vdd/2

* per flop: Q after the 10 ns and the 20 ns edge, clock-to-Q at 10 ns, Q crossings
foreach ps 3000 2500 2000 1800 1600 1500 1400 1300 1200 1100 1000 900 800 700 600 500 400 100 50 0 -50 -100 -150 -200 -300 -400
  let lead_s = $ps*1e-12
  alterparam lead = $&lead_s
  reset
  tran 5p 26n 0 5p
  foreach m ap an rp rn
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
    echo "lead_ps = $ps $m q_at_15 = $&q1 q_at_26 = $&q2 cq_ps = $&tcq_ps crossings = $&nx"
  end
end
.endc
.end

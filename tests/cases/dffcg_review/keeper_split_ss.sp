bcr_dffcg_1 review: the drawn keeper against a split keeper whose long devices sit on the rails, D edges near the CLK rising edge, ss 1.6 V 100 C
* corners: ss_100C_1v60
.include tests/cases/dffcg_review/dffcg_variants.spice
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

* d is the drawn cell, k the split keeper, p starts with Q = 0 and n with Q = 1
xdap clk drise vgnd vgnd vpwr vpwr qdap dffcg_split
xkap clk drise vgnd vgnd vpwr vpwr qkap dffcg_split
xdan clk dfall vgnd vgnd vpwr vpwr qdan dffcg_split
xkan clk dfall vgnd vgnd vpwr vpwr qkan dffcg_split
xdrp clk dfall vgnd vgnd vpwr vpwr qdrp dffcg_split
xkrp clk dfall vgnd vgnd vpwr vpwr qkrp dffcg_split
xdrn clk drise vgnd vgnd vpwr vpwr qdrn dffcg_split
xkrn clk drise vgnd vgnd vpwr vpwr qkrn dffcg_split
cqdap qdap 0 5f
cqkap qkap 0 5f
cqdan qdan 0 5f
cqkan qkan 0 5f
cqdrp qdrp 0 5f
cqkrp qkrp 0 5f
cqdrn qdrn 0 5f
cqkrn qkrn 0 5f
.nodeset v(xdap.m1)={vdd} v(xdap.s1)=0 v(xdap.ckg)=0 v(xkap.m1)={vdd} v(xkap.s1)=0 v(xkap.ckg)=0
+ v(xdan.m1)=0 v(xdan.s1)={vdd} v(xdan.ckg)=0 v(xkan.m1)=0 v(xkan.s1)={vdd} v(xkan.ckg)=0
+ v(xdrp.m1)={vdd} v(xdrp.s1)=0 v(xdrp.ckg)=0 v(xkrp.m1)={vdd} v(xkrp.s1)=0 v(xkrp.ckg)=0
+ v(xdrn.m1)=0 v(xdrn.s1)={vdd} v(xdrn.ckg)=0 v(xkrn.m1)=0 v(xkrn.s1)={vdd} v(xkrn.ckg)=0

.control
set num_threads=1
let half = vdd/2

* per flop: Q after the 10 ns and the 20 ns edge, clock-to-Q at 10 ns, Q crossings
foreach ps 2000 1200 1150 1100 1050 1000 950 900 850 800 750 700 650 600 500 0 -50 -100 -150 -200 -300
  let lead_s = $ps*1e-12
  alterparam lead = $&lead_s
  reset
  tran 5p 26n 0 5p
  foreach m dap kap dan kan drp krp drn krn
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

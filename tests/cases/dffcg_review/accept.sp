bcr_dffcg_1 review: gated capture as drawn against the plan
* corners: ss_100C_1v60 tt_025C_1v80
.include tests/cases/dffcg_review/dffcg_variants.spice
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* CLK falls at 5 ns + k*10 ns and rises at 10 ns + k*10 ns, 100 ps edges
* D rises at 12 ns (CLK high), falls at 26 ns and rises at 36 ns (CLK low), falls at 42 ns (CLK high)
vclk clk 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)
vd d 0 pwl(0 0 12n 0 12.1n {vdd} 26n {vdd} 26.1n 0 36n 0 36.1n {vdd} 42n {vdd} 42.1n 0)

* drawn cell, planned comparator on the drawn gate and the earlier 2.5 um keeper inverter, planned
* cell as written, the earlier drawn cell with the planned 1.0 um keeper, split keeper (now the same
* as drawn), the earlier drawn cell with the planned 0.42 um eq PMOS
xd clk d vgnd vgnd vpwr vpwr qd dffcg_split
cqd qd 0 5f
xs clk d vgnd vgnd vpwr vpwr qs dffcg_plan wpe=0.84 lk=2.5
cqs qs 0 5f
xp clk d vgnd vgnd vpwr vpwr qp dffcg_plan
cqp qp 0 5f
xk clk d vgnd vgnd vpwr vpwr qk dffcg_inv lk=1.0
cqk qk 0 5f
xt clk d vgnd vgnd vpwr vpwr qt dffcg_split
cqt qt 0 5f
xw clk d vgnd vgnd vpwr vpwr qw dffcg_inv wpe=0.42
cqw qw 0 5f

* start with Q = 0 and the master holding 0
.nodeset v(xd.m1)={vdd} v(xd.s1)=0 v(xd.ckg)=0 v(xp.m1)={vdd} v(xp.s1)=0 v(xp.ckg)=0
+ v(xk.m1)={vdd} v(xk.s1)=0 v(xk.ckg)=0 v(xs.m1)={vdd} v(xs.s1)=0 v(xs.ckg)=0
+ v(xt.m1)={vdd} v(xt.s1)=0 v(xt.ckg)=0 v(xw.m1)={vdd} v(xw.s1)=0 v(xw.ckg)=0

.control
set num_threads=1
tran 2p 80n 0 2p
let half = vdd/2
let high = vdd*0.9

foreach c d s p k t w
  echo "cell $c"
  * D rises while CLK is high, ckg rises on the CLK fall at 15 ns
  meas tran t_clkfall_ckg trig v(clk) val=$&half td=14n fall=1 targ v(x{$c}.ckg) val=$&half td=14n rise=1
  meas tran t_clkfall_ckg90 trig v(clk) val=$&half td=14n fall=1 targ v(x{$c}.ckg) val=$&high td=14n rise=1
  meas tran t_ckgfall_r trig v(clk) val=$&half td=19n rise=1 targ v(x{$c}.ckg) val=$&half td=19n fall=1
  meas tran t_cq_r trig v(clk) val=$&half td=19n rise=1 targ v(q{$c}) val=$&half td=19n rise=1
  * D falls while CLK is low
  meas tran t_deq_f trig v(d) val=$&half td=25n fall=1 targ v(x{$c}.eq) val=$&half td=25n fall=1
  meas tran t_dckg_f trig v(d) val=$&half td=25n fall=1 targ v(x{$c}.ckg) val=$&half td=25n rise=1
  meas tran t_dckg90_f trig v(d) val=$&half td=25n fall=1 targ v(x{$c}.ckg) val=$&high td=25n rise=1
  meas tran t_ckgfall_f trig v(clk) val=$&half td=29n rise=1 targ v(x{$c}.ckg) val=$&half td=29n fall=1
  meas tran t_cq_f trig v(clk) val=$&half td=29n rise=1 targ v(q{$c}) val=$&half td=29n fall=1
  * D rises while CLK is low
  meas tran t_deq_r trig v(d) val=$&half td=35n rise=1 targ v(x{$c}.eq) val=$&half td=35n fall=1
  meas tran t_dckg_r trig v(d) val=$&half td=35n rise=1 targ v(x{$c}.ckg) val=$&half td=35n rise=1
  meas tran t_dckg90_r trig v(d) val=$&half td=35n rise=1 targ v(x{$c}.ckg) val=$&high td=35n rise=1
  meas tran t_cq_r2 trig v(clk) val=$&half td=39n rise=1 targ v(q{$c}) val=$&half td=39n rise=1
  * D falls while CLK is high
  meas tran t_cq_f2 trig v(clk) val=$&half td=49n rise=1 targ v(q{$c}) val=$&half td=49n fall=1
  * gated cycles 55-80 ns with D = Q = 0
  meas tran ckg_gated_max max v(x{$c}.ckg) from=52n to=80n
  meas tran q14 find v(q{$c}) at=14n
  meas tran q24 find v(q{$c}) at=24n
  meas tran q34 find v(q{$c}) at=34n
  meas tran q44 find v(q{$c}) at=44n
  meas tran q54 find v(q{$c}) at=54n
  * ckgb against ckg
  meas tran t_ckgb_r trig v(x{$c}.ckg) val=$&half td=19n fall=1 targ v(x{$c}.ckgb) val=$&half td=19n rise=1
  meas tran t_ckgb_f trig v(x{$c}.ckg) val=$&half td=14n rise=1 targ v(x{$c}.ckgb) val=$&half td=14n fall=1
  * Q must not move while CLK is low
  meas tran qlow1 max v(q{$c}) from=14n to=19.95n
  meas tran qlow2 min v(q{$c}) from=24n to=29.95n
  meas tran ckg_low_phase max v(x{$c}.ckg) from=15n to=20n
end
.endc
.end

bcr_dffcg_1 review: gated capture on the netlist that signoff extract writes, ss 1.6 V 100 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include build/extracted/bcr_dffcg_1.spice
.temp 100
.param vdd=1.6
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* CLK falls at 5 ns + k*10 ns and rises at 10 ns + k*10 ns, 100 ps edges
* D rises at 12 ns (CLK high), falls at 26 ns and rises at 36 ns (CLK low), falls at 42 ns (CLK high)
vclk clk 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)
vd d 0 pwl(0 0 12n 0 12.1n {vdd} 26n {vdd} 26.1n 0 36n 0 36.1n {vdd} 42n {vdd} 42.1n 0)

xd clk d vgnd vgnd vpwr vpwr qd bcr_dffcg_1
cqd qd 0 5f
.nodeset v(xd.m1)={vdd} v(xd.s1)=0 v(xd.ckg)=0

.control
set num_threads=1
tran 2p 80n 0 2p
let half = vdd/2
let high = vdd*0.9

foreach c d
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

bcr_dffcg_1 review: CLK stopped low from the DC operating point and from a supply ramp
* corners: ss_100C_1v60 tt_025C_1v80
.include tests/cases/dffcg_review/dffcg_variants.spice
.csparam vdd={vdd}

vgnd vgnd 0 0
vclk clk 0 0
vhi hi 0 {vdd}

* operating point with nothing set (a), with the storage set to Q = D (e), and a supply ramp
* from 0 V over 100 ns (r). 0 and 1 name the level of D. Every flop has its own supply.
va0 pa0 0 {vdd}
xa0 clk vgnd vgnd vgnd pa0 pa0 qa0 dffcg_split
va1 pa1 0 {vdd}
xa1 clk hi vgnd vgnd pa1 pa1 qa1 dffcg_split
ve0 pe0 0 {vdd}
xe0 clk vgnd vgnd vgnd pe0 pe0 qe0 dffcg_split
ve1 pe1 0 {vdd}
xe1 clk hi vgnd vgnd pe1 pe1 qe1 dffcg_split
vr0 pr0 0 pwl(0 0 100n {vdd})
xr0 clk vgnd vgnd vgnd pr0 pr0 qr0 dffcg_split
vr1 pr1 0 pwl(0 0 100n {vdd})
xr1 clk pr1 vgnd vgnd pr1 pr1 qr1 dffcg_split
* clock stopped low at 15 ns after two cycles with D = Q (c), D held at 0 (c0), held at 1 (c1),
* or rising at 900 ns while the clock stays stopped (cd)
vclks clks 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0)
vdlate dlate 0 pwl(0 0 900n 0 900.1n {vdd})
vc0 pc0 0 {vdd}
xc0 clks vgnd vgnd vgnd pc0 pc0 qc0 dffcg_split
vc1 pc1 0 {vdd}
xc1 clks hi vgnd vgnd pc1 pc1 qc1 dffcg_split
vcd pcd 0 {vdd}
xcd clks dlate vgnd vgnd pcd pcd qcd dffcg_split
cqc0 qc0 0 5f
cqc1 qc1 0 5f
cqcd qcd 0 5f
cqa0 qa0 0 5f
cqa1 qa1 0 5f
cqe0 qe0 0 5f
cqe1 qe1 0 5f
cqr0 qr0 0 5f
cqr1 qr1 0 5f
.nodeset v(xe0.m1)={vdd} v(xe0.s1)=0 v(xe1.m1)=0 v(xe1.s1)={vdd}
+ v(xc0.m1)={vdd} v(xc0.s1)=0 v(xc1.m1)=0 v(xc1.s1)={vdd} v(xcd.m1)={vdd} v(xcd.s1)=0

.control
set num_threads=1
tran 20p 1000n 0 20p
let vhalf = vdd/2

* operating point, then the state and supply current after 1 us
foreach c a0 a1 e0 e1 r0 r1
  let ckg0 = v(x{$c}.ckg)[0]
  let ckgb0 = v(x{$c}.ckgb)[0]
  let eq0 = v(x{$c}.eq)[0]
  let q0 = v(q{$c})[0]
  let m10 = v(x{$c}.m1)[0]
  let s10 = v(x{$c}.s1)[0]
  meas tran ckgmax max v(x{$c}.ckg) from=100n to=1000n
  meas tran ckgmin min v(x{$c}.ckg) from=100n to=1000n
  meas tran ckgend find v(x{$c}.ckg) at=1000n
  meas tran qend find v(q{$c}) at=1000n
  meas tran eqend find v(x{$c}.eq) at=1000n
  meas tran iend find i(v{$c}) at=1000n
  let ina = -iend*1e9
  echo "$c op ckg = $&ckg0 ckgb = $&ckgb0 eq = $&eq0 q = $&q0 m1 = $&m10 s1 = $&s10"
  echo "$c after_1us ckg = $&ckgend ckg_range_100n_1us = $&ckgmin $&ckgmax q = $&qend eq = $&eqend supply_na = $&ina"
end

* stopped clock: ckg while held, then the late D edge
foreach c c0 c1 cd
  meas tran ckgmax max v(x{$c}.ckg) from=20n to=899n
  meas tran qmax max v(q{$c}) from=20n to=1000n
  meas tran qmin min v(q{$c}) from=20n to=1000n
  meas tran ckgend find v(x{$c}.ckg) at=1000n
  meas tran iheld find i(v{$c}) at=899n
  let ina = -iheld*1e9
  echo "$c stopped ckg_max_20n_899n = $&ckgmax ckg_at_1us = $&ckgend q_range = $&qmin $&qmax supply_na_held = $&ina"
end
let trise = -1
meas tran trise trig v(dlate) val=$&vhalf rise=1 targ v(xcd.ckg) val=$&vhalf rise=1
echo "cd late_d_to_ckg_half_ps = $&trise"

.endc
.end

bcr_dffcg_1 review: Q loaded with 50 fF and a short CLK high phase, drawn comparator on Q against the planned one on s1 and s2, ss 1.6 V 100 C
* corners: ss_100C_1v60
.include tests/cases/dffcg_review/dffcg_variants.spice
.param width=3e-9
.csparam vdd={vdd}

vgnd vgnd 0 0
vd1 d1 0 {vdd}
vd0 d0 0 0

* CLK starts low with D different from Q, so ckg is high, rises at 2 ns, stays high for width
* (50% to 50%), then stays low until 12 ns
vclk clk 0 pwl(0 0 2n 0 2.1n {vdd} {2.0e-9+width} {vdd} {2.1e-9+width} 0 12n 0 12.1n {vdd})

* d is the drawn cell, s the planned comparator on the drawn gate and keeper, r has Q rising
* (D = 1, Q = 0) and f has Q falling (D = 0, Q = 1). Each flop has its own supply.
vdr pdr 0 {vdd}
xdr clk d1 vgnd vgnd pdr pdr qdr dffcg_split
vdf pdf 0 {vdd}
xdf clk d0 vgnd vgnd pdf pdf qdf dffcg_split
vsr psr 0 {vdd}
xsr clk d1 vgnd vgnd psr psr qsr dffcg_plan wpe=0.84 lk=2.5
vsf psf 0 {vdd}
xsf clk d0 vgnd vgnd psf psf qsf dffcg_plan wpe=0.84 lk=2.5
cqdr qdr 0 50f
cqdf qdf 0 50f
cqsr qsr 0 50f
cqsf qsf 0 50f
.nodeset v(xdr.m1)=0 v(xdr.s1)=0 v(xdr.ckg)={vdd} v(xdf.m1)={vdd} v(xdf.s1)={vdd} v(xdf.ckg)={vdd}
+ v(xsr.m1)=0 v(xsr.s1)=0 v(xsr.ckg)={vdd} v(xsf.m1)={vdd} v(xsf.s1)={vdd} v(xsf.ckg)={vdd}

.control
set num_threads=1
let half = vdd/2

* per flop: clock-to-Q, ckg peak in the low phase, eq at the CLK fall, Q at the end, a second
* Q crossing (a glitch), supply energy over 1.5-12 ns
foreach ps 3000 1500 1300 1200 1100 1000 900 800 700 600 500 400 300
  let width_s = $ps*1e-12
  alterparam width = $&width_s
  reset
  tran 2p 14n 0 2p
  meas tran tfall when v(clk)=$&half fall=1
  let tf = tfall + 50p
  foreach n dr df sr sf
    let tcq = -1
    meas tran tcq trig v(clk) val=$&half rise=1 targ v(q{$n}) val=$&half cross=1
    let tcq_ps = tcq*1e12
    meas tran ckgpk max v(x{$n}.ckg) from=$&tf to=11.9n
    meas tran eqf find v(x{$n}.eq) at=$&tfall
    meas tran qend find v(q{$n}) at=11.9n
    let qx2 = -1
    meas tran qx2 when v(q{$n})=$&half cross=2
    meas tran chg integ i(v{$n}) from=1.5n to=12n
    let efj = -chg*vdd*1e15
    echo "high_ps = $ps $n cq_ps = $&tcq_ps ckg_peak = $&ckgpk eq_at_fall = $&eqf q_end = $&qend q_second_crossing = $&qx2 energy_fj = $&efj"
  end
end
.endc
.end

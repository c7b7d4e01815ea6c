bcr_dffcg_1 extracted: CLK stopped low for 1 us and then high for 1 us with D = Q, then a D edge and normal captures
.include build/extracted/bcr_dffcg_1.spice
.csparam vdd={vdd}

vgnd vgnd 0 0

* CLK runs from 0 to 25 ns (falls at 5, 15 and 25 ns, rises at 10 and 20 ns), stays low until
* 1025 ns, stays high until 2025 ns, then runs again (falls at 2025 and 2035 ns, rises at 2030
* and 2040 ns). 100 ps ramps. Flop p holds Q = 0 and flop n holds Q = 1 until D moves at 2020 ns,
* while CLK is high, so ckg rises at the 2025 ns fall and Q moves at 2030 ns. D moves back at
* 2036 ns, in the low phase, and Q follows at 2040 ns. Each flop has its own supply.
vclk clk 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd}
+ 25n {vdd} 25.1n 0 1025n 0 1025.1n {vdd} 2025n {vdd} 2025.1n 0 2030n 0 2030.1n {vdd} 2035n {vdd}
+ 2035.1n 0 2040n 0 2040.1n {vdd})
vdp dp 0 pwl(0 0 2020n 0 2020.1n {vdd} 2036n {vdd} 2036.1n 0)
vdn dn 0 pwl(0 {vdd} 2020n {vdd} 2020.1n 0 2036n 0 2036.1n {vdd})

vpp pp 0 {vdd}
vpn pn 0 {vdd}
xp clk dp vgnd vgnd pp pp qp bcr_dffcg_1
xn clk dn vgnd vgnd pn pn qn bcr_dffcg_1
cqp qp 0 5f
cqn qn 0 5f
.option noinit
.nodeset v(xp.m1)={vdd} v(xp.s1)=0 v(xp.ckg)=0 v(xp.ckgb)={vdd} v(xp.kn)=0
+ v(xn.m1)=0 v(xn.s1)={vdd} v(xn.ckg)=0 v(xn.ckgb)={vdd} v(xn.kn)=0

.control
set norefvalue
tran 10p 2046n 0 10p
let half = vdd/2
let high = 0.9*vdd

* stopped low (30 to 1024.9 ns) and stopped high (1030 to 2019.9 ns): ckg range and end level,
* moves of Q and of the storage nodes, and the supply current at the end
foreach m p n
  foreach w 1 2
    if $w = 1
      set phase = low
      let from = 30e-9
      let to = 1024.9e-9
    else
      set phase = high
      let from = 1030e-9
      let to = 2019.9e-9
    end
    meas tran ckgmax max v(x{$m}.ckg) from=$&from to=$&to > /dev/null
    meas tran ckgmin min v(x{$m}.ckg) from=$&from to=$&to > /dev/null
    meas tran ckgend find v(x{$m}.ckg) at=$&to > /dev/null
    meas tran ckgbend find v(x{$m}.ckgb) at=$&to > /dev/null
    meas tran qmove pp v(q{$m}) from=$&from to=$&to > /dev/null
    meas tran s1move pp v(x{$m}.s1) from=$&from to=$&to > /dev/null
    meas tran s2move pp v(x{$m}.s2) from=$&from to=$&to > /dev/null
    meas tran m1move pp v(x{$m}.m1) from=$&from to=$&to > /dev/null
    meas tran m2move pp v(x{$m}.m2) from=$&from to=$&to > /dev/null
    meas tran qend find v(q{$m}) at=$&to > /dev/null
    meas tran iend find i(vp{$m}) at=$&to > /dev/null
    let ckg_max_mv = ckgmax*1e3
    let ckg_drift_mv = (ckgmax - ckgmin)*1e3
    let ckg_end_mv = ckgend*1e3
    let ckgb_end_mv = ckgbend*1e3
    let q_move_mv = qmove*1e3
    let s1_move_mv = s1move*1e3
    let s2_move_mv = s2move*1e3
    let m1_move_mv = m1move*1e3
    let m2_move_mv = m2move*1e3
    let q_end_mv = qend*1e3
    let supply_na = -iend*1e9
    foreach f ckg_max_mv ckg_drift_mv ckg_end_mv ckgb_end_mv q_move_mv s1_move_mv s2_move_mv m1_move_mv m2_move_mv q_end_mv supply_na
      let value = $f
      echo "stopped_{$phase}_{$m}_{$f} = $&value"
    end
  end
end

* the captures after the stopped clock
foreach m p n
  let clkfall_ckg_half = -1e30
  let clkfall_ckg_90 = -1e30
  let cq_first = -1e30
  let d_ckg_half = -1e30
  let cq_second = -1e30
  meas tran clkfall_ckg_half trig v(clk) val=$&half td=2024n fall=1 targ v(x{$m}.ckg) val=$&half td=2024n rise=1 > /dev/null
  meas tran clkfall_ckg_90 trig v(clk) val=$&half td=2024n fall=1 targ v(x{$m}.ckg) val=$&high td=2024n rise=1 > /dev/null
  meas tran cq_first trig v(clk) val=$&half td=2029n rise=1 targ v(q{$m}) val=$&half td=2029n cross=1 > /dev/null
  meas tran d_ckg_half trig v(d{$m}) val=$&half td=2035n cross=1 targ v(x{$m}.ckg) val=$&half td=2035n rise=1 > /dev/null
  meas tran cq_second trig v(clk) val=$&half td=2039n rise=1 targ v(q{$m}) val=$&half td=2039n cross=1 > /dev/null
  meas tran qa find v(q{$m}) at=2034.9n > /dev/null
  meas tran qb find v(q{$m}) at=2046n > /dev/null
  foreach f clkfall_ckg_half clkfall_ckg_90 cq_first d_ckg_half cq_second
    let value = $f
    if value > -1e29
      let value = value*1e12
      echo "after_{$m}_{$f}_ps = $&value"
    else
      echo "after_{$m}_{$f}_ps = failed"
    end
  end
  let value = qa*1e3
  echo "after_{$m}_q_at_2035n_mv = $&value"
  let value = qb*1e3
  echo "after_{$m}_q_at_2046n_mv = $&value"
end
.endc
.end

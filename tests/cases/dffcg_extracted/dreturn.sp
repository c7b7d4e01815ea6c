bcr_dffcg_1 extracted: D returning to Q just after the CLK rising edge, and while ckg is part-way up
.include build/extracted/bcr_dffcg_1.spice
.csparam vdd={vdd}
.param ret=0 back=1n

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* CLK falls at 5 ns and 15 ns and rises at 10 ns and 20 ns, 100 ps ramps, so the 50% points lie
* 50 ps later.
vclk clk 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd})

* hold race: D leaves Q at 6 ns, in the low phase, and returns ret seconds after the 10 ns
* rising edge (50% to 50%). Flop hp holds Q = 0 (D falls back), hn holds Q = 1 (D rises back).
vdhp dhp 0 pwl(0 0 6n 0 6.1n {vdd} {10n+ret} {vdd} {10.1n+ret} 0)
vdhn dhn 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 {10n+ret} 0 {10.1n+ret} {vdd})
xhp clk dhp vgnd vgnd vpwr vpwr qhp bcr_dffcg_1
xhn clk dhn vgnd vgnd vpwr vpwr qhn bcr_dffcg_1
cqhp qhp 0 5f
cqhn qhn 0 5f

* cut rise: D leaves Q at 3 ns, while CLK is high, and returns back seconds after the 5 ns CLK
* fall (50% to 50%), while ckg is rising. Flop cp holds Q = 0, cn holds Q = 1.
vdcp dcp 0 pwl(0 0 3n 0 3.1n {vdd} {5n+back} {vdd} {5.1n+back} 0)
vdcn dcn 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 {5n+back} 0 {5.1n+back} {vdd})
xcp clk dcp vgnd vgnd vpwr vpwr qcp bcr_dffcg_1
xcn clk dcn vgnd vgnd vpwr vpwr qcn bcr_dffcg_1
cqcp qcp 0 5f
cqcn qcn 0 5f

.option noinit
.nodeset v(xhp.m1)={vdd} v(xhp.s1)=0 v(xhp.ckg)=0 v(xhp.ckgb)={vdd} v(xhp.kn)=0
+ v(xhn.m1)=0 v(xhn.s1)={vdd} v(xhn.ckg)=0 v(xhn.ckgb)={vdd} v(xhn.kn)=0
+ v(xcp.m1)={vdd} v(xcp.s1)=0 v(xcp.ckg)=0 v(xcp.ckgb)={vdd} v(xcp.kn)=0
+ v(xcn.m1)=0 v(xcn.s1)={vdd} v(xcn.ckg)=0 v(xcn.ckgb)={vdd} v(xcn.kn)=0

.control
set norefvalue

* The two sweeps share their runs: ret = -100 + 10 k ps and back = 100 + 35 k ps for k = 0 to 40.
* The first run returns D 3 ns after the edge for the unconstrained clock-to-Q. Vectors that carry
* over between runs are made before the first tran, so that they live in the const plot.
let half = vdd/2
let tenth = vdd/10
let cq_ref_hp = -1e30
let cq_ref_hn = -1e30
let pulse_hp = 0
let pulse_hn = 0
let pulse_at_hp = -1e30
let pulse_at_hn = -1e30
let last_stay_hp = -1e30
let last_stay_hn = -1e30
let last_slow_hp = -1e30
let last_slow_hn = -1e30
let kept_hp = vector(41)
let kept_hn = vector(41)
let cq_hp = vector(41)
let cq_hn = vector(41)
let ckg_fallback_cp = -1e30
let ckg_fallback_cn = -1e30
let first_stuck_cp = -1e30
let first_stuck_cn = -1e30
let mid_rail_cp = 0
let mid_rail_cn = 0
let qmove_c = 0
let slave_move_c = 0
let master_move_c = 0
let qwrong_c = 0
let start_hp = 0
let start_hn = 1
let start_cp = 0
let start_cn = 1
let k = 41
let ret_ps = 0
let back_ps = 0
let ret_s = 0
let back_s = 0
let runs = 0

while runs < 42
  if runs = 0
    alterparam ret = 3e-9
    alterparam back = 1.5e-9
  else
    let k = runs - 1
    let ret_ps = k*10 - 100
    let back_ps = 100 + k*35
    let ret_s = ret_ps*1e-12
    let back_s = back_ps*1e-12
    alterparam ret = $&ret_s
    alterparam back = $&back_s
  end
  reset
  tran 5p 16n 0 5p

  * hold race: clock-to-Q at the 10 ns edge, Q at 14.9 ns, Q crossings and the largest excursion
  * of Q towards the other rail between the edge and 14.9 ns
  foreach m hp hn
    let cq = -1e30
    meas tran cq trig v(clk) val=$&half td=9n rise=1 targ v(q{$m}) val=$&half td=10n cross=1 > /dev/null
    meas tran qend find v(q{$m}) at=14.9n > /dev/null
    meas tran qtop max v(q{$m}) from=10n to=14.9n > /dev/null
    meas tran qbottom min v(q{$m}) from=10n to=14.9n > /dev/null
    let crossings = 0
    let n = 1
    while n le 3
      let tx = -1e30
      meas tran tx when v(q{$m})=$&half cross=$&n from=10n to=14.9n > /dev/null
      if tx > 0
        let crossings = n
      end
      let n = n + 1
    end
    let excursion = qtop
    let kept = 0
    if qend > half
      let kept = 1
    end
    let start = start_{$m}
    if start = 1
      let excursion = vdd - qbottom
      let kept = 1 - kept
    end
    if runs = 0
      let cq_ref_{$m} = cq
    else
      let kept_{$m}[k] = kept
      let cq_{$m}[k] = cq
      let excursion_mv = excursion*1e3
      let cq_ps = cq*1e12
      if kept
        echo "ret_ps = $&ret_ps flop = $m q_keeps_earlier_d = yes cq_ps = $&cq_ps crossings = $&crossings"
      else
        echo "ret_ps = $&ret_ps flop = $m q_keeps_earlier_d = no q_excursion_mv = $&excursion_mv crossings = $&crossings"
        let largest = pulse_{$m}
        if excursion > largest
          let pulse_{$m} = excursion
          let pulse_at_{$m} = ret_s
        end
      end
    end
  end

  * cut rise: ckg at the 10 ns edge, its peak in the low phase, and the largest moves of Q, the
  * slave (s1, s2) and the master (m1, m2) from 3 ns to 14.9 ns
  if runs > 0
    foreach m cp cn
      meas tran ckgedge find v(x{$m}.ckg) at=10n > /dev/null
      meas tran ckgbedge find v(x{$m}.ckgb) at=10n > /dev/null
      meas tran ckgpeak max v(x{$m}.ckg) from=5n to=10n > /dev/null
      meas tran qmove pp v(q{$m}) from=3n to=14.9n > /dev/null
      meas tran s1move pp v(x{$m}.s1) from=3n to=14.9n > /dev/null
      meas tran s2move pp v(x{$m}.s2) from=3n to=14.9n > /dev/null
      meas tran m1move pp v(x{$m}.m1) from=3n to=14.9n > /dev/null
      meas tran m2move pp v(x{$m}.m2) from=3n to=14.9n > /dev/null
      meas tran qend find v(q{$m}) at=14.9n > /dev/null
      let slave = s1move
      if s2move > s1move
        let slave = s2move
      end
      let master = m1move
      if m2move > m1move
        let master = m2move
      end
      let ckgedge_mv = ckgedge*1e3
      let ckgbedge_mv = ckgbedge*1e3
      let ckgpeak_mv = ckgpeak*1e3
      let qmove_mv = qmove*1e3
      let slave_mv = slave*1e3
      let master_mv = master*1e3
      echo "back_ps = $&back_ps flop = $m ckg_at_edge_mv = $&ckgedge_mv ckgb_at_edge_mv = $&ckgbedge_mv ckg_peak_low_mv = $&ckgpeak_mv q_move_mv = $&qmove_mv slave_move_mv = $&slave_mv master_move_mv = $&master_mv"
      let stuck = first_stuck_{$m}
      if ckgedge < tenth
        if stuck < -1e29
          let ckg_fallback_{$m} = back_s
        end
      else
        if stuck < -1e29
          let first_stuck_{$m} = back_s
        end
      end
      if (ckgedge > tenth) & (ckgedge < vdd - tenth)
        let mid_rail_{$m} = mid_rail_{$m} + 1
      end
      if qmove > qmove_c
        let qmove_c = qmove
      end
      if slave > slave_move_c
        let slave_move_c = slave
      end
      if master > master_move_c
        let master_move_c = master
      end
      let start = start_{$m}
      if (start = 0) & (qend > half)
        let qwrong_c = qwrong_c + 1
      end
      if (start = 1) & (qend < half)
        let qwrong_c = qwrong_c + 1
      end
    end
  end
  let runs = runs + 1
end

* the first return from which every later one keeps the earlier D, and from which every later one
* also has a clock-to-Q within 1.1 times the reference
foreach m hp hn
  let n = 0
  while n < 41
    let kept = kept_{$m}[n]
    let cq = cq_{$m}[n]
    let reference = cq_ref_{$m}
    if kept = 0
      let last_stay_{$m} = (n*10 - 100)*1e-12
    end
    if (kept = 0) | (cq > 1.1*reference)
      let last_slow_{$m} = (n*10 - 100)*1e-12
    end
    let n = n + 1
  end
end

echo "summary, times in ps and levels in mV"
foreach m hp hn
  let value = cq_ref_{$m}
  if value > 0
    let value = value*1e12
    echo "cq_ref_{$m} = $&value"
  else
    echo "cq_ref_{$m} = failed"
  end
  let last = last_stay_{$m}
  if last < -1e29
    echo "first_keep_{$m} = at or before -100"
  else
    if last > 299e-12
      echo "first_keep_{$m} = none up to 300"
    else
      let value = last*1e12 + 10
      echo "first_keep_{$m} = $&value"
    end
  end
  let last = last_slow_{$m}
  if last < -1e29
    echo "hold_{$m} = at or before -100"
  else
    if last > 299e-12
      echo "hold_{$m} = none up to 300"
    else
      let value = last*1e12 + 10
      echo "hold_{$m} = $&value"
    end
  end
  let value = pulse_{$m}*1e3
  echo "q_pulse_{$m} = $&value"
  let at = pulse_at_{$m}
  if at > -1e29
    let value = at*1e12
    echo "q_pulse_at_ret_{$m} = $&value"
  end
end
foreach m cp cn
  let latest = ckg_fallback_{$m}
  if latest > -1e29
    let value = latest*1e12
    echo "latest_back_ckg_falls_{$m} = $&value"
  else
    echo "latest_back_ckg_falls_{$m} = none from 100"
  end
  let stuck = first_stuck_{$m}
  if stuck > -1e29
    let value = stuck*1e12
    echo "first_back_ckg_high_at_edge_{$m} = $&value"
  else
    echo "first_back_ckg_high_at_edge_{$m} = none up to 1500"
  end
  let value = mid_rail_{$m}
  echo "runs_ckg_mid_rail_at_edge_{$m} = $&value"
end
let value = qmove_c*1e3
echo "cut_rise_q_move_max = $&value"
let value = slave_move_c*1e3
echo "cut_rise_slave_move_max = $&value"
let value = master_move_c*1e3
echo "cut_rise_master_move_max = $&value"
echo "cut_rise_wrong_q = $&qwrong_c"
.endc
.end

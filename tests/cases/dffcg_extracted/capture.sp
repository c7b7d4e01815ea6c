bcr_dffcg_1 extracted: captures with D moving while CLK is high and while CLK is low, then gated cycles, beside bcr_dfftg_1
.include build/extracted/bcr_dffcg_1.spice
.include build/extracted/bcr_dfftg_1.spice
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* CLK falls at 5 ns + k*10 ns and rises at 10 ns + k*10 ns, 100 ps ramps, so every 50% point
* lies 50 ps after the named time. D rises at 12 ns (CLK high), falls at 26 ns and rises at 36 ns
* (CLK low), falls at 42 ns (CLK high) and rises at 82 ns (CLK high). The cycles from 52 to 80 ns
* hold D = Q = 0 and those from 92 to 121 ns hold D = Q = 1.
vclk clk 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)
vd d 0 pwl(0 0 12n 0 12.1n {vdd} 26n {vdd} 26.1n 0 36n 0 36.1n {vdd} 42n {vdd} 42.1n 0 82n 0 82.1n {vdd})

xcg clk d vgnd vgnd vpwr vpwr qcg bcr_dffcg_1
xtg clk d vgnd vgnd vpwr vpwr qtg bcr_dfftg_1
cqcg qcg 0 5f
cqtg qtg 0 5f
.option noinit
.nodeset v(xcg.m1)={vdd} v(xcg.s1)=0 v(xcg.ckg)=0 v(xcg.ckgb)={vdd} v(xcg.kn)=0
+ v(xtg.m1)={vdd} v(xtg.s1)=0

.control
set norefvalue
tran 5p 121n 0 5p
let half = vdd/2
let high = 0.9*vdd

* Every figure starts at -1e30, because a failed meas leaves its vector as it was. The figures
* are echoed once at the end, so meas's own line goes to /dev/null. A delay of 4.9 ns or more
* found its target in a later phase and is reported as failed.

* ckg after D moved while CLK was high (CLK falls at 15 and 45 ns)
let clkfall_ckg_half_15n = -1e30
let clkfall_ckg_90_15n = -1e30
let clkfall_ckg_half_45n = -1e30
let clkfall_ckg_90_45n = -1e30
meas tran clkfall_ckg_half_15n trig v(clk) val=$&half td=14n fall=1 targ v(xcg.ckg) val=$&half td=14n rise=1 > /dev/null
meas tran clkfall_ckg_90_15n trig v(clk) val=$&half td=14n fall=1 targ v(xcg.ckg) val=$&high td=14n rise=1 > /dev/null
meas tran clkfall_ckg_half_45n trig v(clk) val=$&half td=44n fall=1 targ v(xcg.ckg) val=$&half td=44n rise=1 > /dev/null
meas tran clkfall_ckg_90_45n trig v(clk) val=$&half td=44n fall=1 targ v(xcg.ckg) val=$&high td=44n rise=1 > /dev/null

* ckg after D moved while CLK was low (D falls at 26 ns, rises at 36 ns)
let dfall_ckg_half = -1e30
let dfall_ckg_90 = -1e30
let drise_ckg_half = -1e30
let drise_ckg_90 = -1e30
let dfall_eq_half = -1e30
let drise_eq_half = -1e30
meas tran dfall_ckg_half trig v(d) val=$&half td=25n fall=1 targ v(xcg.ckg) val=$&half td=25n rise=1 > /dev/null
meas tran dfall_ckg_90 trig v(d) val=$&half td=25n fall=1 targ v(xcg.ckg) val=$&high td=25n rise=1 > /dev/null
meas tran drise_ckg_half trig v(d) val=$&half td=35n rise=1 targ v(xcg.ckg) val=$&half td=35n rise=1 > /dev/null
meas tran drise_ckg_90 trig v(d) val=$&half td=35n rise=1 targ v(xcg.ckg) val=$&high td=35n rise=1 > /dev/null
meas tran dfall_eq_half trig v(d) val=$&half td=25n fall=1 targ v(xcg.eq) val=$&half td=25n fall=1 > /dev/null
meas tran drise_eq_half trig v(d) val=$&half td=35n rise=1 targ v(xcg.eq) val=$&half td=35n fall=1 > /dev/null

* CLK rise to ckg fall and ckg to ckgb, at the four captures
foreach n 20 30 40 50
  let from = ($n - 1)*1e-9
  let clkrise_ckg_fall_{$n}n = -1e30
  meas tran clkrise_ckg_fall_{$n}n trig v(clk) val=$&half td=$&from rise=1 targ v(xcg.ckg) val=$&half td=$&from fall=1 > /dev/null
end
let ckg_rise_ckgb_fall_15n = -1e30
let ckg_fall_ckgb_rise_20n = -1e30
let ckg_rise_ckgb_fall_45n = -1e30
let ckg_fall_ckgb_rise_50n = -1e30
meas tran ckg_rise_ckgb_fall_15n trig v(xcg.ckg) val=$&half td=14n rise=1 targ v(xcg.ckgb) val=$&half td=14n fall=1 > /dev/null
meas tran ckg_fall_ckgb_rise_20n trig v(xcg.ckg) val=$&half td=19n fall=1 targ v(xcg.ckgb) val=$&half td=19n rise=1 > /dev/null
meas tran ckg_rise_ckgb_fall_45n trig v(xcg.ckg) val=$&half td=44n rise=1 targ v(xcg.ckgb) val=$&half td=44n fall=1 > /dev/null
meas tran ckg_fall_ckgb_rise_50n trig v(xcg.ckg) val=$&half td=49n fall=1 targ v(xcg.ckgb) val=$&half td=49n rise=1 > /dev/null

* CLK to Q: Q rises at 20, 40 and 90 ns and falls at 30 and 50 ns
foreach c cg tg
  foreach n 20 40 90
    let from = ($n - 1)*1e-9
    let cq_rise_{$c}_{$n}n = -1e30
    meas tran cq_rise_{$c}_{$n}n trig v(clk) val=$&half td=$&from rise=1 targ v(q{$c}) val=$&half td=$&from rise=1 > /dev/null
  end
  foreach n 30 50
    let from = ($n - 1)*1e-9
    let cq_fall_{$c}_{$n}n = -1e30
    meas tran cq_fall_{$c}_{$n}n trig v(clk) val=$&half td=$&from rise=1 targ v(q{$c}) val=$&half td=$&from fall=1 > /dev/null
  end
end

* gated cycles, Q in the low phases, the kick of a D edge on Q before ckg moves, and Q at each
* check time
meas tran ckg_peak_gated_q0 max v(xcg.ckg) from=52n to=80.5n > /dev/null
meas tran ckg_peak_gated_q1 max v(xcg.ckg) from=92n to=121n > /dev/null
meas tran q_move_low_15n_20n pp v(qcg) from=15n to=20n > /dev/null
meas tran q_move_low_25n_30n pp v(qcg) from=25n to=30n > /dev/null
meas tran q_move_low_35n_40n pp v(qcg) from=35n to=40n > /dev/null
meas tran q_kick_dfall pp v(qcg) from=26n to=26.4n > /dev/null
meas tran q_kick_drise pp v(qcg) from=36n to=36.4n > /dev/null
meas tran q_move_gated_q0 pp v(qcg) from=52n to=80.5n > /dev/null
meas tran q_move_gated_q1 pp v(qcg) from=92n to=121n > /dev/null
foreach c cg tg
  foreach n 14 24 34 44 54 84 94 121
    let at = $n*1e-9 - 1e-12
    meas tran q_{$c}_at_{$n}n find v(q{$c}) at=$&at > /dev/null
  end
end

echo "corner: vdd = $&vdd"
echo "times in ps, 50% to 50% unless named 90 (90% of VDD)"
foreach f clkfall_ckg_half_15n clkfall_ckg_90_15n clkfall_ckg_half_45n clkfall_ckg_90_45n dfall_eq_half drise_eq_half dfall_ckg_half dfall_ckg_90 drise_ckg_half drise_ckg_90 clkrise_ckg_fall_20n clkrise_ckg_fall_30n clkrise_ckg_fall_40n clkrise_ckg_fall_50n ckg_rise_ckgb_fall_15n ckg_fall_ckgb_rise_20n ckg_rise_ckgb_fall_45n ckg_fall_ckgb_rise_50n cq_rise_cg_20n cq_rise_cg_40n cq_rise_cg_90n cq_fall_cg_30n cq_fall_cg_50n cq_rise_tg_20n cq_rise_tg_40n cq_rise_tg_90n cq_fall_tg_30n cq_fall_tg_50n
  let value = $f
  if (value > -1e29) & (value < 4.9e-9)
    let value = value*1e12
    echo "$f = $&value"
  else
    echo "$f = failed"
  end
end
echo "CLK to Q of bcr_dffcg_1 over bcr_dfftg_1"
foreach n 20 40 90
  let gated = cq_rise_cg_{$n}n
  let plain = cq_rise_tg_{$n}n
  if (gated > -1e29) & (gated < 4.9e-9) & (plain > -1e29) & (plain < 4.9e-9)
    let ratio = gated/plain
    echo "cq_rise_ratio_{$n}n = $&ratio"
  else
    echo "cq_rise_ratio_{$n}n = failed"
  end
end
foreach n 30 50
  let gated = cq_fall_cg_{$n}n
  let plain = cq_fall_tg_{$n}n
  if (gated > -1e29) & (gated < 4.9e-9) & (plain > -1e29) & (plain < 4.9e-9)
    let ratio = gated/plain
    echo "cq_fall_ratio_{$n}n = $&ratio"
  else
    echo "cq_fall_ratio_{$n}n = failed"
  end
end
echo "levels in mV"
foreach f ckg_peak_gated_q0 ckg_peak_gated_q1 q_move_low_15n_20n q_move_low_25n_30n q_move_low_35n_40n q_kick_dfall q_kick_drise q_move_gated_q0 q_move_gated_q1
  let value = $f*1e3
  echo "$f = $&value"
end
echo "Q in V, expected 0 1 0 1 0 0 1 1 at 14 24 34 44 54 84 94 121 ns"
foreach c cg tg
  foreach n 14 24 34 44 54 84 94 121
    let value = q_{$c}_at_{$n}n
    echo "q_{$c}_at_{$n}n = $&value"
  end
end
.endc
.end

bcr_dffcg_1 extracted: setup for D rising and D falling by bisection on the D-to-CLK lead
.include build/extracted/bcr_dffcg_1.spice
.csparam vdd={vdd}
.param lead_rise=9n lead_fall=9n

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* CLK falls at 2 ns and rises at 10 ns and 20 ns, 100 ps ramps. The D edge of each flop has its
* 50% point lead seconds before the 50% point of the 10 ns rising edge. Flop r holds Q = 0 and
* sees D rise, flop f holds Q = 1 and sees D fall.
vclk clk 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd})
vdr dr 0 pwl(0 0 {10n-lead_rise} 0 {10.1n-lead_rise} {vdd})
vdf df 0 pwl(0 {vdd} {10n-lead_fall} {vdd} {10.1n-lead_fall} 0)

xr clk dr vgnd vgnd vpwr vpwr qr bcr_dffcg_1
xf clk df vgnd vgnd vpwr vpwr qf bcr_dffcg_1
cqr qr 0 5f
cqf qf 0 5f
.option noinit
.nodeset v(xr.m1)={vdd} v(xr.s1)=0 v(xr.ckg)=0 v(xr.ckgb)={vdd} v(xr.kn)=0
+ v(xf.m1)=0 v(xf.s1)={vdd} v(xf.ckg)=0 v(xf.ckgb)={vdd} v(xf.kn)=0

.control
set norefvalue

* A lead passes when Q crosses VDD/2 after the 10 ns edge within 1.1 times the clock-to-Q of the
* reference run, whose D edges come 1 ns before the CLK fall, and Q is still at D at 14.9 ns.
* The search runs from -0.3 ns to 7.9 ns (D 100 ps after the CLK fall) and stops when the bracket
* is under 4 ps. A side whose ends do not bracket a pass reports failed. Vectors that carry over
* between runs are made before the first tran, so that they live in the const plot.
let half = vdd/2
let cq_ref_rise = -1e30
let cq_ref_fall = -1e30
let lo_rise = -0.3e-9
let hi_rise = 7.9e-9
let lo_fall = -0.3e-9
let hi_fall = 7.9e-9
let mid_rise = 0
let mid_fall = 0
let pass_rise = 0
let pass_fall = 0
let search_rise = 1
let search_fall = 1
let cq_hi_rise = -1e30
let cq_hi_fall = -1e30
let runs = 0
let trial = 0

* reference
alterparam lead_rise = 9e-9
alterparam lead_fall = 9e-9
reset
tran 5p 16n 0 5p
let runs = runs + 1
let t = -1e30
meas tran t trig v(clk) val=$&half td=9n rise=1 targ v(qr) val=$&half td=10n cross=1 > /dev/null
let cq_ref_rise = t
let t = -1e30
meas tran t trig v(clk) val=$&half td=9n rise=1 targ v(qf) val=$&half td=10n cross=1 > /dev/null
let cq_ref_fall = t
if cq_ref_rise < 0
  let search_rise = 0
  echo "setup_rise = failed (no capture in the reference run)"
end
if cq_ref_fall < 0
  let search_fall = 0
  echo "setup_fall = failed (no capture in the reference run)"
end

* ends of the range, then bisection, 12 runs at most
while trial < 14
  if trial = 0
    let mid_rise = hi_rise
    let mid_fall = hi_fall
  end
  if trial = 1
    let mid_rise = lo_rise
    let mid_fall = lo_fall
  end
  if trial > 1
    let mid_rise = (lo_rise + hi_rise)/2
    let mid_fall = (lo_fall + hi_fall)/2
  end
  if (search_rise = 0) & (search_fall = 0)
    break
  end
  alterparam lead_rise = $&mid_rise
  alterparam lead_fall = $&mid_fall
  reset
  tran 5p 16n 0 5p
  let runs = runs + 1

  let t = -1e30
  meas tran t trig v(clk) val=$&half td=9n rise=1 targ v(qr) val=$&half td=10n cross=1 > /dev/null
  meas tran qend find v(qr) at=14.9n > /dev/null
  let pass_rise = 0
  if (t > 0) & (t < 1.1*cq_ref_rise) & (qend > half)
    let pass_rise = 1
  end
  let t_rise = t
  let t = -1e30
  meas tran t trig v(clk) val=$&half td=9n rise=1 targ v(qf) val=$&half td=10n cross=1 > /dev/null
  meas tran qend find v(qf) at=14.9n > /dev/null
  let pass_fall = 0
  if (t > 0) & (t < 1.1*cq_ref_fall) & (qend < half)
    let pass_fall = 1
  end
  let t_fall = t

  if search_rise = 1
    if trial = 0
      let cq_hi_rise = t_rise
      if pass_rise = 0
        let search_rise = 0
        echo "setup_rise = failed (no pass at the largest lead, 7.9 ns)"
      end
    end
    if trial = 1
      if pass_rise = 1
        let search_rise = 0
        echo "setup_rise = failed (passes at the smallest lead, -0.3 ns)"
      end
    end
    if trial > 1
      if pass_rise = 1
        let hi_rise = mid_rise
        let cq_hi_rise = t_rise
      else
        let lo_rise = mid_rise
      end
      if hi_rise - lo_rise < 4e-12
        let search_rise = 2
      end
    end
  end
  if search_fall = 1
    if trial = 0
      let cq_hi_fall = t_fall
      if pass_fall = 0
        let search_fall = 0
        echo "setup_fall = failed (no pass at the largest lead, 7.9 ns)"
      end
    end
    if trial = 1
      if pass_fall = 1
        let search_fall = 0
        echo "setup_fall = failed (passes at the smallest lead, -0.3 ns)"
      end
    end
    if trial > 1
      if pass_fall = 1
        let hi_fall = mid_fall
        let cq_hi_fall = t_fall
      else
        let lo_fall = mid_fall
      end
      if hi_fall - lo_fall < 4e-12
        let search_fall = 2
      end
    end
  end
  let trial = trial + 1
end

echo "times in ps"
if cq_ref_rise > 0
  let value = cq_ref_rise*1e12
  echo "cq_ref_rise = $&value"
end
if cq_ref_fall > 0
  let value = cq_ref_fall*1e12
  echo "cq_ref_fall = $&value"
end
if search_rise = 2
  let value = hi_rise*1e12
  let below = lo_rise*1e12
  let cq = cq_hi_rise*1e12
  echo "setup_rise = $&value"
  echo "setup_rise_last_fail = $&below"
  echo "cq_at_setup_rise = $&cq"
end
if search_rise = 1
  echo "setup_rise = failed (no convergence in 12 bisection runs)"
end
if search_fall = 2
  let value = hi_fall*1e12
  let below = lo_fall*1e12
  let cq = cq_hi_fall*1e12
  echo "setup_fall = $&value"
  echo "setup_fall_last_fail = $&below"
  echo "cq_at_setup_fall = $&cq"
end
if search_fall = 1
  echo "setup_fall = failed (no convergence in 12 bisection runs)"
end
echo "runs = $&runs"
.endc
.end

bcr_dffcg_1 extracted: slow and fast CLK falls with D moved in the high phase, and a sweep of the CLK low-phase width
.include build/extracted/bcr_dffcg_1.spice
.csparam vdd={vdd}
.param width_slow=8n width_fast=8n
.param ramp_slow=2.5n ramp_fast=0.1667n ramp_rise=0.1n

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* The falls are straight ramps of 2.5 ns and 167 ps, which take 1.5 ns and 0.1 ns from 80% to 20%
* of VDD (the kit's slew thresholds). Both start at 2 ns. The rise is a 100 ps ramp whose 50%
* point comes the low-phase width after the 50% point of the fall, and CLK then stays high.
* D moves at 1 ns, while CLK is high. Flops s0 and f0 hold Q = 0 and see D rise, s1 and f1 hold
* Q = 1 and see D fall. s0 and s1 take the slow fall, f0 and f1 the fast one.
vclks clks 0 pwl(0 {vdd} 2n {vdd} {2n+ramp_slow} 0 {2n+ramp_slow/2+width_slow-ramp_rise/2} 0
+ {2n+ramp_slow/2+width_slow+ramp_rise/2} {vdd})
vclkf clkf 0 pwl(0 {vdd} 2n {vdd} {2n+ramp_fast} 0 {2n+ramp_fast/2+width_fast-ramp_rise/2} 0
+ {2n+ramp_fast/2+width_fast+ramp_rise/2} {vdd})
vdr dr 0 pwl(0 0 1n 0 1.1n {vdd})
vdf df 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

xs0 clks dr vgnd vgnd vpwr vpwr qs0 bcr_dffcg_1
xs1 clks df vgnd vgnd vpwr vpwr qs1 bcr_dffcg_1
xf0 clkf dr vgnd vgnd vpwr vpwr qf0 bcr_dffcg_1
xf1 clkf df vgnd vgnd vpwr vpwr qf1 bcr_dffcg_1
cqs0 qs0 0 5f
cqs1 qs1 0 5f
cqf0 qf0 0 5f
cqf1 qf1 0 5f
.option noinit
.nodeset v(xs0.m1)={vdd} v(xs0.s1)=0 v(xs0.ckg)=0 v(xs0.ckgb)={vdd} v(xs0.kn)=0
+ v(xs1.m1)=0 v(xs1.s1)={vdd} v(xs1.ckg)=0 v(xs1.ckgb)={vdd} v(xs1.kn)=0
+ v(xf0.m1)={vdd} v(xf0.s1)=0 v(xf0.ckg)=0 v(xf0.ckgb)={vdd} v(xf0.kn)=0
+ v(xf1.m1)=0 v(xf1.s1)={vdd} v(xf1.ckg)=0 v(xf1.ckgb)={vdd} v(xf1.kn)=0

.control
set norefvalue

* Run 0 has a low phase of 8 ns and gives the unconstrained clock-to-Q. Runs 1 to 47 sweep the
* low phase in 50 ps steps, from 0.2 ns for the fast fall and from 1.4 ns for the slow one, whose
* ramp alone takes 1.25 ns of the width. A run captures when Q crosses VDD/2 once, after the rise,
* and ends at D. Any other crossing is a false edge. Vectors that carry over between runs are made
* before the first tran, so that they live in the const plot.
let half = vdd/2
let tenth = vdd/10
let runs = 0
let width_s = 8e-9
let width_f = 8e-9
let first_s = 1.4e-9
let first_f = 0.2e-9
foreach c s f
  foreach v 0 1
    let cq_ref_{$c}{$v} = -1e30
    let captured_{$c}{$v} = vector(48)
    let prompt_{$c}{$v} = vector(48)
    let false_edges_{$c}{$v} = 0
    let runt_{$c}{$v} = 0
    let runt_at_{$c}{$v} = -1e30
  end
end

while runs < 48
  if runs > 0
    let width_s = first_s + (runs - 1)*50e-12
    let width_f = first_f + (runs - 1)*50e-12
  end
  alterparam width_slow = $&width_s
  alterparam width_fast = $&width_f
  reset
  let stop = width_s + 6.5e-9
  tran 5p $&stop 0 5p
  let last = stop - 50e-12

  foreach c s f
    let tfall = -1e30
    let trise = -1e30
    meas tran tfall when v(clk{$c})=$&half fall=1 > /dev/null
    meas tran trise when v(clk{$c})=$&half rise=1 > /dev/null
    let width_ps = (trise - tfall)*1e12
    let rise_start = trise - 50e-12
    foreach v 0 1
      meas tran qtop max v(q{$c}{$v}) from=2n to=$&trise > /dev/null
      meas tran qbottom min v(q{$c}{$v}) from=2n to=$&trise > /dev/null
      meas tran qtop_all max v(q{$c}{$v}) from=2n to=$&stop > /dev/null
      meas tran qbottom_all min v(q{$c}{$v}) from=2n to=$&stop > /dev/null
      meas tran qend find v(q{$c}{$v}) at=$&last > /dev/null
      meas tran ckgpeak max v(x{$c}{$v}.ckg) from=2n to=$&trise > /dev/null
      meas tran ckgrise find v(x{$c}{$v}.ckg) at=$&rise_start > /dev/null
      let low_move = qtop
      let excursion = qtop_all
      let ends_at_d = 0
      if qend > half
        let ends_at_d = 1
      end
      if $v = 1
        let low_move = vdd - qbottom
        let excursion = vdd - qbottom_all
        let ends_at_d = 1 - ends_at_d
      end
      let crossings = 0
      let early = 0
      let tq = -1e30
      let n = 1
      while n le 3
        let tx = -1e30
        meas tran tx when v(q{$c}{$v})=$&half cross=$&n from=1.5n to=$&stop > /dev/null
        if tx > 0
          let crossings = n
          if n = 1
            let tq = tx
          end
          if tx < trise
            let early = 1
          end
        end
        let n = n + 1
      end
      let cq = -1e30
      if tq > trise
        let cq = tq - trise
      end
      let captured = 0
      if (ends_at_d = 1) & (crossings = 1) & (early = 0)
        let captured = 1
      end
      let false_edge = 0
      if (early = 1) | (crossings > 1) | ((crossings > 0) & (ends_at_d = 0))
        let false_edge = 1
      end

      if runs = 0
        let cq_ref_{$c}{$v} = cq
        foreach f tfall_ckg_half tfall_ckg_90
          let {$f} = -1e30
        end
        let ninety = 0.9*vdd
        meas tran tfall_ckg_half trig v(clk{$c}) val=$&half fall=1 targ v(x{$c}{$v}.ckg) val=$&half rise=1 > /dev/null
        meas tran tfall_ckg_90 trig v(clk{$c}) val=$&half fall=1 targ v(x{$c}{$v}.ckg) val=$&ninety rise=1 > /dev/null
        echo "long low phase, flop {$c}{$v}, times in ps and levels in mV"
        foreach f tfall_ckg_half tfall_ckg_90 cq
          let value = $f
          if value > -1e29
            let value = value*1e12
            echo "long_{$c}{$v}_{$f} = $&value"
          else
            echo "long_{$c}{$v}_{$f} = failed"
          end
        end
        let value = low_move*1e3
        echo "long_{$c}{$v}_q_move_before_rise = $&value"
        let value = ckgrise*1e3
        echo "long_{$c}{$v}_ckg_at_rise = $&value"
        let value = qend*1e3
        echo "long_{$c}{$v}_q_end = $&value"
        echo "long_{$c}{$v}_false_edge = $&false_edge"
      else
        let captured_{$c}{$v}[runs] = captured
        let prompt_{$c}{$v}[runs] = 0
        let reference = cq_ref_{$c}{$v}
        if (captured = 1) & (cq < 1.1*reference)
          let prompt_{$c}{$v}[runs] = 1
        end
        let false_edges_{$c}{$v} = false_edges_{$c}{$v} + false_edge
        let largest = runt_{$c}{$v}
        if (captured = 0) & (excursion > largest)
          let runt_{$c}{$v} = excursion
          let runt_at_{$c}{$v} = trise - tfall
        end
        let cq_ps = cq*1e12
        let low_mv = low_move*1e3
        let exc_mv = excursion*1e3
        let peak_mv = ckgpeak*1e3
        let rise_mv = ckgrise*1e3
        echo "width_ps = $&width_ps flop = {$c}{$v} captured = $&captured cq_ps = $&cq_ps crossings = $&crossings false_edge = $&false_edge q_move_before_rise_mv = $&low_mv q_excursion_mv = $&exc_mv ckg_peak_low_mv = $&peak_mv ckg_at_rise_mv = $&rise_mv"
      end
    end
  end
  let runs = runs + 1
end

* the least width from which every longer one captures, and captures within 1.1 times the
* clock-to-Q of the long low phase
echo "summary, widths in ps and levels in mV"
foreach c s f
  foreach v 0 1
    let last_miss = 0
    let last_slow = 0
    let n = 1
    while n < 48
      let captured = captured_{$c}{$v}[n]
      let prompt = prompt_{$c}{$v}[n]
      if captured = 0
        let last_miss = n
      end
      if prompt = 0
        let last_slow = n
      end
      let n = n + 1
    end
    if last_miss = 47
      echo "least_capture_width_{$c}{$v} = none in the sweep"
    else
      let value = (first_{$c} + last_miss*50e-12)*1e12
      echo "least_capture_width_{$c}{$v} = $&value"
    end
    if last_slow = 47
      echo "least_prompt_capture_width_{$c}{$v} = none in the sweep"
    else
      let value = (first_{$c} + last_slow*50e-12)*1e12
      echo "least_prompt_capture_width_{$c}{$v} = $&value"
    end
    let value = false_edges_{$c}{$v}
    echo "false_edges_{$c}{$v} = $&value"
    let value = runt_{$c}{$v}*1e3
    echo "largest_q_move_without_capture_{$c}{$v} = $&value"
    let at = runt_at_{$c}{$v}
    if at > -1e29
      let value = at*1e12
      echo "largest_q_move_without_capture_at_width_{$c}{$v} = $&value"
    end
  end
end
.endc
.end

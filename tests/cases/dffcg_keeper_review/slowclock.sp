bcr_dffcg_1 keeper review: slow CLK fall with D in the high phase, and short high phases
.include cdl/bcr_dffcg_1.cdl
.include tests/cases/dffcg_keeper_review/cells/parasitics.sp
.include tests/cases/dffcg_keeper_review/cells/dffcg_est.sp
.include tests/cases/dffcg_keeper_review/cells/variants.sp
.csparam vdd={vdd}

* slow fall: the edge at 5 ns sets Q to d0, D moves to d1 at dmove, CLK falls with its 50% point
* at 10 ns over fall (0 to 100%) and rises at 15 ns
* short high: CLK falls at 10 ns, D moves at dmove, the edge at 15 ns captures it, CLK falls again
* high later and rises at 20 ns
.param fall=1.875n dmove=7n high=5n d0=0 d1=1
vclk clk 0 pwl(0 0 4.967n 0 5.033n {vdd} {10n-fall/2} {vdd} {10n+fall/2} 0 14.967n 0 15.033n {vdd}
+ {15n+high-33p} {vdd} {15n+high+33p} 0 19.967n 0 20.033n {vdd})
vd d 0 pwl(0 {d0*vdd} {dmove-33p} {d0*vdd} {dmove+33p} {d1*vdd})
vpwr vpwr 0 {vdd}
xf clk d 0 0 vpwr vpwr qxf dffcg_est
xk clk d 0 0 vpwr vpwr qxk dffcg_slck_gate
cqf qxf 0 5f
cqk qxk 0 5f

.control
let half = vdd/2
let ninety = 0.9*vdd
set vhalf = "$&half"
set vhi = "$&ninety"
foreach q0 0 1
  if $q0 = 0
    alterparam d0 = 0
    alterparam d1 = 1
  else
    alterparam d0 = 1
    alterparam d1 = 0
  end

  alterparam fall = 1.875e-9
  alterparam high = 5e-9
  foreach dmove 7e-9 9.06e-9 10e-9 10.94e-9
    alterparam dmove = $dmove
    reset
    tran 5p 19n 0 5p
    foreach i xf xk
      meas tran q_at find v(q$i) at=6.5n
      meas tran q_top max v(q$i) from=6.5n to=15n
      meas tran q_bot min v(q$i) from=6.5n to=15n
      meas tran s1_at find v({$i}.xcell.s1) at=6.5n
      meas tran s1_top max v({$i}.xcell.s1) from=6.5n to=15n
      meas tran s1_bot min v({$i}.xcell.s1) from=6.5n to=15n
      meas tran q_end find v(q$i) at=18.5n
      let q_move = q_top - q_at
      let down = q_at - q_bot
      if down gt q_move
        let q_move = down
      end
      let s1_move = s1_top - s1_at
      let down = s1_at - s1_bot
      if down gt s1_move
        let s1_move = down
      end
      let ckg90 = -1
      meas tran ckg90 trig v(clk) val=$vhalf fall=1 td=6n targ v({$i}.xcell.ckg) val=$vhi rise=1 td=6n
      echo "slowfall q0 $q0 dmove $dmove $i q_move_before_edge $&q_move s1_move_before_edge $&s1_move clk_to_ckg90 $&ckg90 q_end $&q_end"
    end
    destroy all
  end

  alterparam fall = 66e-12
  alterparam dmove = 11e-9
  foreach high 100e-12 150e-12 200e-12 250e-12 300e-12 350e-12 400e-12 450e-12 500e-12 550e-12 600e-12 650e-12 700e-12 750e-12 800e-12 850e-12 900e-12 950e-12 1000e-12
    alterparam high = $high
    reset
    tran 5p 24n 0 5p
    let after = 15e-9 + $high + 0.1e-9
    set after = "$&after"
    foreach i xf xk
      meas tran q_mid find v(q$i) at=19.9n
      meas tran q_end find v(q$i) at=23.5n
      meas tran q_top max v(q$i) from=15n to=24n
      meas tran q_bot min v(q$i) from=15n to=24n
      meas tran ckg_peak max v({$i}.xcell.ckg) from=$after to=19.9n
      echo "shorthigh q0 $q0 high $high $i q_mid $&q_mid q_end $&q_end q_top $&q_top q_bot $&q_bot ckg_peak $&ckg_peak"
    end
    destroy all
  end
end
.endc
.end

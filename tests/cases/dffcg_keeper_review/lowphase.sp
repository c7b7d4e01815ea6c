bcr_dffcg_1 keeper review: CLK low-phase width sweep with D changed in the high phase
.include cdl/bcr_dffcg_1.cdl
.include tests/cases/dffcg_keeper_review/cells/parasitics.sp
.include tests/cases/dffcg_keeper_review/cells/dffcg_est.sp
.include tests/cases/dffcg_keeper_review/cells/variants.sp
.csparam vdd={vdd}

* the edge at 2 ns sets Q to d0, D moves to d1 at 4 ns, CLK falls with its 50% point at 6 ns
* over fall (0 to 100%) and rises again low later. Q is watched from 3.9 ns.
.param low=1n fall=66p d0=0 d1=1
vclk clk 0 pwl(0 0 1.967n 0 2.033n {vdd} {6n-fall/2} {vdd} {6n+fall/2} 0 {6n+low-33p} 0 {6n+low+33p} {vdd})
vd d 0 pwl(0 {d0*vdd} 3.967n {d0*vdd} 4.033n {d1*vdd})
vpwr vpwr 0 {vdd}
xf clk d 0 0 vpwr vpwr qxf dffcg_est
xk clk d 0 0 vpwr vpwr qxk dffcg_slck_gate
cqf qxf 0 5f
cqk qxk 0 5f

.control
let half = vdd/2
set vhalf = "$&half"
foreach q0 0 1
  if $q0 = 0
    alterparam d0 = 0
    alterparam d1 = 1
  else
    alterparam d0 = 1
    alterparam d1 = 0
  end
  foreach fall 66e-12 1.875e-9
    alterparam fall = $fall
    if $fall = 66e-12
      set lows = ( 300e-12 325e-12 350e-12 375e-12 400e-12 425e-12 450e-12 475e-12 500e-12 525e-12 550e-12 575e-12 600e-12 625e-12 650e-12 675e-12 700e-12 725e-12 750e-12 775e-12 800e-12 825e-12 850e-12 875e-12 900e-12 925e-12 950e-12 975e-12 1000e-12 1025e-12 1050e-12 1075e-12 1100e-12 1125e-12 1150e-12 1175e-12 1200e-12 1225e-12 1250e-12 1275e-12 1300e-12 1325e-12 1350e-12 1375e-12 1400e-12 )
    else
      set lows = ( 1000e-12 1100e-12 1200e-12 1300e-12 1400e-12 1500e-12 1600e-12 1700e-12 1800e-12 1900e-12 2000e-12 2100e-12 2200e-12 2300e-12 2400e-12 2500e-12 )
    end
    foreach low $lows
      alterparam low = $low
      reset
      let stop = 6e-9 + $low + 3.5e-9
      set stop = "$&stop"
      let late = 6e-9 + $low + 3.4e-9
      set late = "$&late"
      tran 5p $stop 0 5p
      let edge = 6e-9 + $low
      set edge = "$&edge"
      foreach i xf xk
        meas tran ckg_peak max v({$i}.xcell.ckg) from=6n to=$edge
        meas tran q_end find v(q$i) at=$late
        meas tran q_top max v(q$i) from=3.9n to=$stop
        meas tran q_bot min v(q$i) from=3.9n to=$stop
        meas tran q_pre_top max v(q$i) from=3.9n to=$edge
        meas tran q_pre_bot min v(q$i) from=3.9n to=$edge
        if $q0 = 0
          let final = q_end/vdd
          let peak = q_top/vdd
          let early = q_pre_top/vdd
        else
          let final = 1 - q_end/vdd
          let peak = 1 - q_bot/vdd
          let early = 1 - q_pre_bot/vdd
        end
        let cq = -1
        meas tran cq trig v(clk) val=$vhalf rise=2 targ v(q$i) val=$vhalf cross=1 td=$edge
        echo "lowphase q0 $q0 fall $fall low $low $i final $&final peak $&peak early $&early cq $&cq"
      end
      destroy all
    end
  end
end
.endc
.end

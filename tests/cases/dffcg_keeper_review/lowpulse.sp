bcr_dffcg_1 keeper review: D pulses that end in the low phase
.include cdl/bcr_dffcg_1.cdl
.include tests/cases/dffcg_keeper_review/cells/parasitics.sp
.include tests/cases/dffcg_keeper_review/cells/dffcg_est.sp
.csparam vdd={vdd}

* the edge at 5 ns sets Q to d0, CLK falls at 10 ns and rises at 15 ns, and D goes to d1 with its
* 50% point at 11 ns and comes back width later, each ramp lasting ramp (0 to 100%)
* storage nodes are watched from 10.9 to 14.9 ns and Q to 19 ns, past the next rising edge
.param width=500p ramp=66p d0=0 d1=1
vclk clk 0 pulse(0 {vdd} 4.967n 66p 66p 4.934n 10n)
vd d 0 pwl(0 {d0*vdd} {11n-ramp/2} {d0*vdd} {11n+ramp/2} {d1*vdd} {11n+width-ramp/2} {d1*vdd}
+ {11n+width+ramp/2} {d0*vdd})
vpwr vpwr 0 {vdd}
xf clk d 0 0 vpwr vpwr q dffcg_est
cq q 0 5f

.tran 5p 19n 0 5p

.control
foreach q0 0 1
  if $q0 = 0
    alterparam d0 = 0
    alterparam d1 = 1
  else
    alterparam d0 = 1
    alterparam d1 = 0
  end
  foreach ramp 66e-12 1.875e-9
    alterparam ramp = $ramp
    if $ramp = 66e-12
      set widths = ( 50e-12 75e-12 100e-12 125e-12 150e-12 175e-12 200e-12 225e-12 250e-12 275e-12 300e-12 325e-12 350e-12 375e-12 400e-12 425e-12 450e-12 475e-12 500e-12 525e-12 550e-12 575e-12 600e-12 625e-12 650e-12 675e-12 700e-12 725e-12 750e-12 775e-12 800e-12 825e-12 850e-12 875e-12 900e-12 925e-12 950e-12 975e-12 1000e-12 1025e-12 1050e-12 1075e-12 1100e-12 1125e-12 1150e-12 1175e-12 1200e-12 )
    else
      set widths = ( 1900e-12 2000e-12 2100e-12 2200e-12 2300e-12 2400e-12 2500e-12 2600e-12 2700e-12 2800e-12 2900e-12 3000e-12 )
    end
    foreach width $widths
      alterparam width = $width
      reset
      run
      meas tran ckg_peak max v(xf.xcell.ckg) from=10.5n to=14.9n
      meas tran ckg_end find v(xf.xcell.ckg) at=14.9n
      meas tran at_ref find v(q) at=10.9n
      meas tran top max v(q) from=10.9n to=19n
      meas tran bot min v(q) from=10.9n to=19n
      meas tran ckgb_end find v(xf.xcell.ckgb) at=14.9n
      let move = top - at_ref
      let down = at_ref - bot
      if down gt move
        let move = down
      end
      set move_q = "$&move"
      foreach node m1 m2 s1 s2
        meas tran at_ref find v(xf.xcell.$node) at=10.9n
        meas tran top max v(xf.xcell.$node) from=10.9n to=14.9n
        meas tran bot min v(xf.xcell.$node) from=10.9n to=14.9n
        let move = top - at_ref
        let down = at_ref - bot
        if down gt move
          let move = down
        end
        set move_$node = "$&move"
      end
      meas tran m1_end find v(xf.xcell.m1) at=14.9n
      meas tran q_end find v(q) at=18.5n
      echo "pulse q0 $q0 ramp $ramp width $width ckg_peak $&ckg_peak ckg_end $&ckg_end ckgb_end $&ckgb_end q_move $move_q m1_move $move_m1 m2_move $move_m2 s1_move $move_s1 s2_move $move_s2 m1_end $&m1_end q_end $&q_end"
      destroy all
    end
  end
end
.endc
.end

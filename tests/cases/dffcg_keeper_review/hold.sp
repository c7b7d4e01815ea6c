bcr_dffcg_1 keeper review: D returning to Q shortly after the rising edge
.include cdl/bcr_dffcg_1.cdl
.include tests/cases/dffcg_keeper_review/cells/parasitics.sp
.include tests/cases/dffcg_keeper_review/cells/dffcg_est.sp
.include tests/cases/dffcg_keeper_review/cells/variants.sp
.csparam vdd={vdd}

* the edge at 5 ns sets Q to d0, D moves to d1 at 11 ns and returns to d0 at 15 ns + back
.param back=0 d0=0 d1=1
vclk clk 0 pulse(0 {vdd} 4.967n 66p 66p 4.934n 10n)
vd d 0 pwl(0 {d0*vdd} 10.967n {d0*vdd} 11.033n {d1*vdd} {15n+back-33p} {d1*vdd} {15n+back+33p} {d0*vdd})
vpwr vpwr 0 {vdd}

xf clk d 0 0 vpwr vpwr qf dffcg_est
xk clk d 0 0 vpwr vpwr qk dffcg_slck_gate
cqf qf 0 5f
cqk qk 0 5f

.tran 5p 19n 0 5p

.control
foreach dir rise fall
  strcmp other $dir rise
  if $other = 0
    alterparam d0 = 0
    alterparam d1 = 1
  else
    alterparam d0 = 1
    alterparam d1 = 0
  end
  foreach back -50e-12 -40e-12 -30e-12 -20e-12 -10e-12 0e-12 10e-12 20e-12 30e-12 40e-12 50e-12 60e-12 70e-12 80e-12 90e-12 100e-12 110e-12 120e-12 130e-12 140e-12 150e-12 160e-12 170e-12 180e-12 190e-12 200e-12 210e-12 220e-12 230e-12 240e-12 250e-12 260e-12 270e-12 280e-12 290e-12 300e-12
    alterparam back = $back
    reset
    run
    foreach q qf qk
      meas tran qend find v({$q}) at=18.5n
      meas tran qmax max v({$q}) from=14.9n to=19n
      meas tran qmin min v({$q}) from=14.9n to=19n
      strcmp other $dir rise
      if $other = 0
        let moved = qmax/vdd
        let final = qend/vdd
      else
        let moved = (vdd - qmin)/vdd
        let final = (vdd - qend)/vdd
      end
      echo "hold $dir $back {$q} excursion $&moved final $&final"
    end
    destroy
  end
end
.endc
.end

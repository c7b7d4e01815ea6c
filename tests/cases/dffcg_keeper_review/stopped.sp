bcr_dffcg_1 keeper review: power-up with CLK low, clock stopped low and high for 1 us
.include cdl/bcr_dffcg_1.cdl
.include tests/cases/dffcg_keeper_review/cells/parasitics.sp
.include tests/cases/dffcg_keeper_review/cells/dffcg_est.sp
.csparam vdd={vdd}

* from the DC point with CLK low and D at dstart: D moves at 50, 100 and 150 ns, the clock runs
* from 205 ns, stops low from 230 to 1235 ns with D = Q, D falls at 1231 ns, the clock runs again
* and stops high from 1245 to 2245 ns with D = Q, then D rises at 2250 ns before the last edge
.param dstart=0
vclk clk 0 pwl(0 0 204.967n 0 205.033n {vdd} 209.967n {vdd} 210.033n 0
+ 214.967n 0 215.033n {vdd} 219.967n {vdd} 220.033n 0 224.967n 0 225.033n {vdd} 229.967n {vdd} 230.033n 0
+ 1234.967n 0 1235.033n {vdd} 1239.967n {vdd} 1240.033n 0 1244.967n 0 1245.033n {vdd}
+ 2244.967n {vdd} 2245.033n 0 2254.967n 0 2255.033n {vdd} 2259.967n {vdd} 2260.033n 0)
vd d 0 pwl(0 {dstart*vdd} 49.967n {dstart*vdd} 50.033n {(1-dstart)*vdd} 99.967n {(1-dstart)*vdd}
+ 100.033n {dstart*vdd} 149.967n {dstart*vdd} 150.033n {(1-dstart)*vdd}
+ 1230.967n {(1-dstart)*vdd} 1231.033n {dstart*vdd} 2249.967n {dstart*vdd} 2250.033n {(1-dstart)*vdd})
vpwr vpwr 0 {vdd}
xf clk d 0 0 vpwr vpwr q dffcg_est
cq q 0 5f

.control
let half = vdd/2
set vhalf = "$&half"
foreach start 0 1
  alterparam dstart = $start
  reset
  tran 10p 2270n 0 10p
  echo "stopped dstart $start"

  * power-up, before the clock starts
  foreach t 0 45n 95n 145n 195n
    meas tran ckg_$t find v(xf.xcell.ckg) at=$t
    meas tran ckgb_$t find v(xf.xcell.ckgb) at=$t
    meas tran eq_$t find v(xf.xcell.eq) at=$t
    meas tran q_$t find v(q) at=$t
  end
  meas tran ckg_top_powerup max v(xf.xcell.ckg) from=1n to=204n
  meas tran ckg_bottom_powerup min v(xf.xcell.ckg) from=1n to=204n
  meas tran q_after_start find v(q) at=228n

  * stopped low, D = Q
  meas tran ckg_top_low max v(xf.xcell.ckg) from=232n to=1230n
  meas tran ckgb_bottom_low min v(xf.xcell.ckgb) from=232n to=1230n
  meas tran q_top_low max v(q) from=232n to=1230n
  meas tran q_bottom_low min v(q) from=232n to=1230n
  meas tran q_after_low find v(q) at=1238n

  * stopped high, D = Q
  meas tran ckg_top_high max v(xf.xcell.ckg) from=1247n to=2245n
  meas tran q_top_high max v(q) from=1247n to=2249n
  meas tran q_bottom_high min v(q) from=1247n to=2249n
  meas tran ckg_rise_after_high trig v(d) val=$vhalf cross=1 td=2249n targ v(xf.xcell.ckg) val=$vhalf rise=1 td=2249n
  meas tran q_after_high find v(q) at=2258n
  destroy all
end
.endc
.end

bcr_dffcg_1 keeper review: ckg held part-way up by a low-phase D pulse, with CLK then stopped low
.include cdl/bcr_dffcg_1.cdl
.include tests/cases/dffcg_keeper_review/cells/parasitics.sp
.include tests/cases/dffcg_keeper_review/cells/dffcg_est.sp
.csparam vdd={vdd}

* the edge at 5 ns sets Q to d0 and CLK falls at 10 ns and stays low. D goes to d1 at 11 ns and back
* width later, and in the last runs goes to d1 once more again later
.param width=500p again=100n d0=0 d1=1
vclk clk 0 pwl(0 0 4.967n 0 5.033n {vdd} 9.967n {vdd} 10.033n 0)
vd d 0 pwl(0 {d0*vdd} 10.967n {d0*vdd} 11.033n {d1*vdd} {11n+width-33p} {d1*vdd} {11n+width+33p} {d0*vdd}
+ {11n+width+again-33p} {d0*vdd} {11n+width+again+33p} {d1*vdd})
vpwr vpwr 0 {vdd}
xf clk d 0 0 vpwr vpwr q dffcg_est
cq q 0 5f

.control
let quarter = vdd/4
let threequarter = 0.75*vdd
set vlow = "$&quarter"
set vhigh = "$&threequarter"
foreach q0 0 1
  if $q0 = 0
    alterparam d0 = 0
    alterparam d1 = 1
  else
    alterparam d0 = 1
    alterparam d1 = 0
  end
  alterparam again = 100e-9

  * bisect the width between ckg falling back and ckg latching high
  set short = 100e-12
  set long = 1.5e-9
  set n = 0
  while $n lt 32
    let mid = ($short + $long)/2
    set mid = "$&mid"
    alterparam width = $mid
    reset
    tran 5p 60n 0 5p
    meas tran ckg_final find v(xf.xcell.ckg) at=59n
    let t_back = -1
    let t_latch = -1
    meas tran t_back when v(xf.xcell.ckg)=$vlow fall=last
    meas tran t_latch when v(xf.xcell.ckg)=$vhigh rise=last
    meas tran q_top max v(q) from=11n to=59n
    meas tran q_bot min v(q) from=11n to=59n
    let end = 11e-9 + $mid
    let settle = t_back - end
    if ckg_final gt $vhigh
      set long = $mid
      let settle = t_latch - end
    else
      set short = $mid
    end
    echo "hang q0 $q0 width $mid ckg_final $&ckg_final settle $&settle q_top $&q_top q_bot $&q_bot"
    destroy all
    let n = $n + 1
    set n = "$&n"
  end

  * D goes to d1 once more while ckg is still part-way up
  foreach again 0.5e-9 1e-9 2e-9 4e-9
    alterparam width = $short
    alterparam again = $again
    reset
    tran 5p 60n 0 5p
    meas tran q_top max v(q) from=11n to=59n
    meas tran q_bot min v(q) from=11n to=59n
    meas tran s2_top max v(xf.xcell.s2) from=11n to=59n
    meas tran s2_bot min v(xf.xcell.s2) from=11n to=59n
    echo "again q0 $q0 width $short again $again q_top $&q_top q_bot $&q_bot s2_top $&s2_top s2_bot $&s2_bot"
    destroy all
  end
end
.endc
.end

bcr_dffcg_1 keeper review: ckg rise and CLK to Q against wiring estimates and device sizes
.include cdl/bcr_dffcg_1.cdl
.include tests/cases/dffcg_keeper_review/cells/parasitics.sp
.include tests/cases/dffcg_keeper_review/cells/dffcg_est.sp
.include tests/cases/dffcg_keeper_review/cells/variants.sp
.include build/extracted/bcr_dfftg_1.spice
.csparam vdd={vdd}

* CLK rises at 5 ns + 10k and falls at 10k. D rises in the low phase at 21 ns, falls in the high
* phase at 27 ns, rises in the high phase at 37 ns and falls in the low phase at 51 ns.
vclk clk 0 pulse(0 {vdd} 4.967n 66p 66p 4.934n 10n)
vd d 0 pwl(0 0 20.967n 0 21.033n {vdd} 26.967n {vdd} 27.033n 0 36.967n 0 37.033n {vdd}
+ 50.967n {vdd} 51.033n 0)
vpwr vpwr 0 {vdd}

xf clk d 0 0 vpwr vpwr qf dffcg_est
xl clk d 0 0 vpwr vpwr ql dffcg_lean
xa clk d 0 0 vpwr vpwr qa dffcg_invp
xb clk d 0 0 vpwr vpwr qb dffcg_inv2
xg clk d 0 0 vpwr vpwr qg dffcg_gate
xh clk d 0 0 vpwr vpwr qh dffcg_both
xs clk d 0 0 vpwr vpwr qs dffcg_slck
xk clk d 0 0 vpwr vpwr qk dffcg_slck_gate
xt clk d 0 0 vpwr vpwr qt bcr_dfftg_1
cqf qf 0 5f
cql ql 0 5f
cqa qa 0 5f
cqb qb 0 5f
cqg qg 0 5f
cqh qh 0 5f
cqs qs 0 5f
cqk qk 0 5f
cqt qt 0 5f

.tran 5p 60n 0 5p

.control
run
let half = vdd/2
let hi = 0.9*vdd
set vhalf = "$&half"
set vhi = "$&hi"
foreach c xf xl xa xb xg xh xs xk
  meas tran {$c}_cf90_dfall trig v(clk) val=$vhalf fall=1 td=29n targ v({$c}.xcell.ckg) val=$vhi rise=1 td=29n
  meas tran {$c}_cf90_drise trig v(clk) val=$vhalf fall=1 td=39n targ v({$c}.xcell.ckg) val=$vhi rise=1 td=39n
  meas tran {$c}_d90_rise trig v(d) val=$vhalf rise=1 td=20n targ v({$c}.xcell.ckg) val=$vhi rise=1 td=20n
  meas tran {$c}_d90_fall trig v(d) val=$vhalf fall=1 td=50n targ v({$c}.xcell.ckg) val=$vhi rise=1 td=50n
  meas tran {$c}_lag_25 trig v({$c}.xcell.ckg) val=$vhalf fall=1 td=24n targ v({$c}.xcell.ckgb) val=$vhalf rise=1 td=24n
  meas tran {$c}_lag_35 trig v({$c}.xcell.ckg) val=$vhalf fall=1 td=34n targ v({$c}.xcell.ckgb) val=$vhalf rise=1 td=34n
end
foreach c qf ql qa qb qg qh qs qk qt
  meas tran {$c}_cq_rise25 trig v(clk) val=$vhalf rise=1 td=24n targ v($c) val=$vhalf rise=1 td=24n
  meas tran {$c}_cq_fall35 trig v(clk) val=$vhalf rise=1 td=34n targ v($c) val=$vhalf fall=1 td=34n
  meas tran {$c}_cq_rise45 trig v(clk) val=$vhalf rise=1 td=44n targ v($c) val=$vhalf rise=1 td=44n
  meas tran {$c}_cq_fall55 trig v(clk) val=$vhalf rise=1 td=54n targ v($c) val=$vhalf fall=1 td=54n
end
.endc
.end

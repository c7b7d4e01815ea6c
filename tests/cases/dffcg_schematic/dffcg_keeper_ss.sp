bcr_dffcg_1 keeper length sweep: gate against keeper, held ckg and power-up, ss 1.6 V 100 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include tests/cases/dffcg_schematic/bcr_dffcg_1.spice
.temp 100
.param vdd=1.6

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* fast clock: D rises at 11 ns for a gated cycle, then CLK stays low from 25 ns to 2040 ns
* with D equal to Q (ckg held low), D pulses low 1030-1040 ns and ckg is held high after it
vclkf clkf 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd}
+ 25n {vdd} 25.1n 0 2040n 0 2040.1n {vdd})
vdf df 0 pwl(0 0 11n 0 11.1n {vdd} 1030n {vdd} 1030.1n 0 1040n 0 1040.1n {vdd})

* slow clock, 1.5 ns edges: D rises at 15 ns, gated cycle between the falls at 20 ns and rise at 27 ns
vclks clks 0 pwl(0 {vdd} 5n {vdd} 6.5n 0 12n 0 13.5n {vdd} 20n {vdd} 21.5n 0 27n 0 28.5n {vdd})
vds ds 0 pwl(0 0 15n 0 15.1n {vdd})

* power-up: CLK low from the operating point, D at either level
vclkp clkp 0 0
vdp1 dp1 0 {vdd}

xf015 clkf df vgnd vgnd vpwr vpwr qf015 bcr_dffcg_1 lk=0.15
cqf015 qf015 0 5f
xs015 clks ds vgnd vgnd vpwr vpwr qs015 bcr_dffcg_1 lk=0.15
cqs015 qs015 0 5f
xp0015 clkp vgnd vgnd vgnd vpwr vpwr qp0015 bcr_dffcg_1 lk=0.15
cqp0015 qp0015 0 5f
xp1015 clkp dp1 vgnd vgnd vpwr vpwr qp1015 bcr_dffcg_1 lk=0.15
cqp1015 qp1015 0 5f
xf025 clkf df vgnd vgnd vpwr vpwr qf025 bcr_dffcg_1 lk=0.25
cqf025 qf025 0 5f
xs025 clks ds vgnd vgnd vpwr vpwr qs025 bcr_dffcg_1 lk=0.25
cqs025 qs025 0 5f
xp0025 clkp vgnd vgnd vgnd vpwr vpwr qp0025 bcr_dffcg_1 lk=0.25
cqp0025 qp0025 0 5f
xp1025 clkp dp1 vgnd vgnd vpwr vpwr qp1025 bcr_dffcg_1 lk=0.25
cqp1025 qp1025 0 5f
xf050 clkf df vgnd vgnd vpwr vpwr qf050 bcr_dffcg_1 lk=0.5
cqf050 qf050 0 5f
xs050 clks ds vgnd vgnd vpwr vpwr qs050 bcr_dffcg_1 lk=0.5
cqs050 qs050 0 5f
xp0050 clkp vgnd vgnd vgnd vpwr vpwr qp0050 bcr_dffcg_1 lk=0.5
cqp0050 qp0050 0 5f
xp1050 clkp dp1 vgnd vgnd vpwr vpwr qp1050 bcr_dffcg_1 lk=0.5
cqp1050 qp1050 0 5f
xf100 clkf df vgnd vgnd vpwr vpwr qf100 bcr_dffcg_1 lk=1.0
cqf100 qf100 0 5f
xs100 clks ds vgnd vgnd vpwr vpwr qs100 bcr_dffcg_1 lk=1.0
cqs100 qs100 0 5f
xp0100 clkp vgnd vgnd vgnd vpwr vpwr qp0100 bcr_dffcg_1 lk=1.0
cqp0100 qp0100 0 5f
xp1100 clkp dp1 vgnd vgnd vpwr vpwr qp1100 bcr_dffcg_1 lk=1.0
cqp1100 qp1100 0 5f
xf150 clkf df vgnd vgnd vpwr vpwr qf150 bcr_dffcg_1 lk=1.5
cqf150 qf150 0 5f
xs150 clks ds vgnd vgnd vpwr vpwr qs150 bcr_dffcg_1 lk=1.5
cqs150 qs150 0 5f
xp0150 clkp vgnd vgnd vgnd vpwr vpwr qp0150 bcr_dffcg_1 lk=1.5
cqp0150 qp0150 0 5f
xp1150 clkp dp1 vgnd vgnd vpwr vpwr qp1150 bcr_dffcg_1 lk=1.5
cqp1150 qp1150 0 5f
xf200 clkf df vgnd vgnd vpwr vpwr qf200 bcr_dffcg_1 lk=2.0
cqf200 qf200 0 5f
xs200 clks ds vgnd vgnd vpwr vpwr qs200 bcr_dffcg_1 lk=2.0
cqs200 qs200 0 5f
xp0200 clkp vgnd vgnd vgnd vpwr vpwr qp0200 bcr_dffcg_1 lk=2.0
cqp0200 qp0200 0 5f
xp1200 clkp dp1 vgnd vgnd vpwr vpwr qp1200 bcr_dffcg_1 lk=2.0
cqp1200 qp1200 0 5f

* ratioed levels: gate pull-up against keeper NMOS, CLK NMOS against keeper PMOS
xtn trip trip vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xtp trip trip vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xua015 xu015 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xub015 up015 vgnd xu015 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xuk015 up015 vpwr vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xda015 dn015 vpwr vgnd vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xdk015 dn015 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xua025 xu025 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xub025 up025 vgnd xu025 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xuk025 up025 vpwr vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
xda025 dn025 vpwr vgnd vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xdk025 dn025 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
xua050 xu050 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xub050 up050 vgnd xu050 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xuk050 up050 vpwr vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xda050 dn050 vpwr vgnd vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xdk050 dn050 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
xua100 xu100 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xub100 up100 vgnd xu100 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xuk100 up100 vpwr vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
xda100 dn100 vpwr vgnd vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xdk100 dn100 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
xua150 xu150 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xub150 up150 vgnd xu150 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xuk150 up150 vpwr vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=1.5
xda150 dn150 vpwr vgnd vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xdk150 dn150 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5
xua200 xu200 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xub200 up200 vgnd xu200 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xuk200 up200 vpwr vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=2.0
xda200 dn200 vpwr vgnd vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xdk200 dn200 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2.0

.save v(clkf) v(df) v(clks) v(ds) v(trip) v(xf015.ckg) v(qf015) v(xs015.ckg) v(qs015) v(xp0015.ckg)
+ v(qp0015) v(xp1015.ckg) v(qp1015) v(up015) v(dn015) v(xf025.ckg) v(qf025) v(xs025.ckg) v(qs025)
+ v(xp0025.ckg) v(qp0025) v(xp1025.ckg) v(qp1025) v(up025) v(dn025) v(xf050.ckg) v(qf050)
+ v(xs050.ckg) v(qs050) v(xp0050.ckg) v(qp0050) v(xp1050.ckg) v(qp1050) v(up050) v(dn050)
+ v(xf100.ckg) v(qf100) v(xs100.ckg) v(qs100) v(xp0100.ckg) v(qp0100) v(xp1100.ckg) v(qp1100)
+ v(up100) v(dn100) v(xf150.ckg) v(qf150) v(xs150.ckg) v(qs150) v(xp0150.ckg) v(qp0150) v(xp1150.ckg)
+ v(qp1150) v(up150) v(dn150) v(xf200.ckg) v(qf200) v(xs200.ckg) v(qs200) v(xp0200.ckg) v(qp0200)
+ v(xp1200.ckg) v(qp1200) v(up200) v(dn200)

.control
set num_threads=1
tran 10p 2050n

let vdd = 1.6
let vtrip = v(trip)[0]
echo "ckgb_trip_v = $&vtrip"
foreach s 015 025 050 100 150 200
  let vup = v(up$s)[0]
  let vdn = v(dn$s)[0]
  echo "ratio_up_v_l$s = $&vup"
  echo "ratio_dn_v_l$s = $&vdn"

  * gated cycle, fast and slow edges
  let tr = -1
  meas tran tr trig v(clkf) val=0.8 td=14n fall=1 targ v(xf$s.ckg) val=1.44 td=14n rise=1
  let trf = tr*1e12
  echo "rise_fast_ps_l$s = $&trf"
  let tf = -1
  meas tran tf trig v(clkf) val=0.8 td=19n rise=1 targ v(xf$s.ckg) val=0.16 td=19n fall=1
  let tff = tf*1e12
  echo "fall_fast_ps_l$s = $&tff"
  let tr = -1
  meas tran tr trig v(clks) val=0.8 td=19n fall=1 targ v(xs$s.ckg) val=1.44 td=19n rise=1
  let trs = tr*1e12
  echo "rise_slow_ps_l$s = $&trs"
  let tf = -1
  meas tran tf trig v(clks) val=0.8 td=26n rise=1 targ v(xs$s.ckg) val=0.16 td=26n fall=1
  let tfs = tf*1e12
  echo "fall_slow_ps_l$s = $&tfs"
  let tr = -1
  meas tran tr trig v(df) val=0.8 td=1029n fall=1 targ v(xf$s.ckg) val=1.44 td=1029n rise=1
  let trd = tr*1e12
  echo "rise_from_d_ps_l$s = $&trd"

  * held low, held high, static level
  meas tran hlo max v(xf$s.ckg) from=26n to=1025n
  meas tran hlo_min min v(xf$s.ckg) from=26n to=1025n
  meas tran hhi min v(xf$s.ckg) from=1045n to=2039n
  meas tran slo find v(xf$s.ckg) at=1025n
  meas tran shi find v(xf$s.ckg) at=2039n
  let hlo_mv = hlo*1e3
  let hlo_min_mv = hlo_min*1e3
  let hhi_mv = (vdd - hhi)*1e3
  let slo_mv = slo*1e3
  let shi_mv = (vdd - shi)*1e3
  echo "held_low_max_mv_l$s = $&hlo_mv"
  echo "held_low_min_mv_l$s = $&hlo_min_mv"
  echo "held_high_drop_mv_l$s = $&hhi_mv"
  echo "static_low_mv_l$s = $&slo_mv"
  echo "static_high_drop_mv_l$s = $&shi_mv"

  * Q after each phase
  meas tran qa find v(qf$s) at=9.5n
  meas tran qb find v(qf$s) at=24n
  meas tran qc find v(qf$s) at=1024n
  meas tran qd find v(qf$s) at=2045n
  meas tran qe find v(qs$s) at=34n
  let bad = (qa gt vdd/2) + (qb lt vdd/2) + (qc lt vdd/2) + (qd lt vdd/2) + (qe lt vdd/2)
  echo "q_mismatch_l$s = $&bad"

  * power-up
  let p0 = v(xp0$s.ckg)[0]
  let p1 = v(xp1$s.ckg)[0]
  meas tran p0max max v(xp0$s.ckg) from=0 to=1000n
  meas tran p0min min v(xp0$s.ckg) from=0 to=1000n
  meas tran p1max max v(xp1$s.ckg) from=0 to=1000n
  meas tran p1min min v(xp1$s.ckg) from=0 to=1000n
  let q0 = v(qp0$s)[0]
  let q1 = v(qp1$s)[0]
  echo "powerup_d0_ckg_op_v_l$s = $&p0"
  echo "powerup_d0_ckg_range_v_l$s = $&p0min $&p0max"
  echo "powerup_d0_q_v_l$s = $&q0"
  echo "powerup_d1_ckg_op_v_l$s = $&p1"
  echo "powerup_d1_ckg_range_v_l$s = $&p1min $&p1max"
  echo "powerup_d1_q_v_l$s = $&q1"
end
.endc
.end

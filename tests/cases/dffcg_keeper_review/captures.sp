bcr_dffcg_1 keeper review: captures with D moving in each phase, then gated cycles
.include cdl/bcr_dffcg_1.cdl
.include tests/cases/dffcg_keeper_review/cells/parasitics.sp
.include tests/cases/dffcg_keeper_review/cells/dffcg_est.sp
.include build/extracted/bcr_dfftg_1.spice
.csparam vdd={vdd}

* CLK rises at 5 ns + 10k and falls at 10k, every ramp 66 ps (0.053 ns from 10 to 90%)
* D rises in a low phase, falls in a high phase, rises in a high phase, falls in a low phase,
* and pulses inside the high phase of a gated cycle at each Q value
vclk clk 0 pulse(0 {vdd} 4.967n 66p 66p 4.934n 10n)
vd d 0 pwl(0 0 20.967n 0 21.033n {vdd} 26.967n {vdd} 27.033n 0 36.967n 0 37.033n {vdd}
+ 50.967n {vdd} 51.033n 0 75.967n 0 76.033n {vdd} 77.967n {vdd} 78.033n 0
+ 90.967n 0 91.033n {vdd} 115.967n {vdd} 116.033n 0 117.967n 0 118.033n {vdd})

vcg vcg 0 {vdd}
xf clk d 0 0 vcg vcg q dffcg_est
cq q 0 5f

vtg vtg 0 {vdd}
xt clk d 0 0 vtg vtg qt bcr_dfftg_1
cqt qt 0 5f

.save all
.save @m.xf.xcell.xmpe.msky130_fd_pr__pfet_01v8_hvt[id] @m.xf.xcell.xmnk.msky130_fd_pr__special_nfet_01v8[id]
.save @m.xf.xcell.xmng.msky130_fd_pr__special_nfet_01v8[id]
.tran 5p 130n 0 5p

.control
run
let half = vdd/2
let hi = 0.9*vdd

* D edge in the low phase to ckg
meas tran d_r_ckg50 trig v(d) val=$&half rise=1 td=20n targ v(xf.xcell.ckg) val=$&half rise=1 td=20n
meas tran d_r_ckg90 trig v(d) val=$&half rise=1 td=20n targ v(xf.xcell.ckg) val=$&hi rise=1 td=20n
meas tran d_f_ckg50 trig v(d) val=$&half fall=1 td=50n targ v(xf.xcell.ckg) val=$&half rise=1 td=50n
meas tran d_f_ckg90 trig v(d) val=$&half fall=1 td=50n targ v(xf.xcell.ckg) val=$&hi rise=1 td=50n

* CLK fall after D moved in the high phase
meas tran cf_ckg90_dfall trig v(clk) val=$&half fall=1 td=29n targ v(xf.xcell.ckg) val=$&hi rise=1 td=29n
meas tran cf_ckg90_drise trig v(clk) val=$&half fall=1 td=39n targ v(xf.xcell.ckg) val=$&hi rise=1 td=39n
meas tran cf_ckg50_dfall trig v(clk) val=$&half fall=1 td=29n targ v(xf.xcell.ckg) val=$&half rise=1 td=29n
meas tran cf_ckg50_drise trig v(clk) val=$&half fall=1 td=39n targ v(xf.xcell.ckg) val=$&half rise=1 td=39n

* CLK rise to ckg fall, and ckgb behind ckg, at the capturing edges
foreach t 24n 34n 44n 54n 94n
  meas tran cr_ckg_$t trig v(clk) val=$&half rise=1 td=$t targ v(xf.xcell.ckg) val=$&half fall=1 td=$t
  meas tran lag_fall_$t trig v(xf.xcell.ckg) val=$&half fall=1 td=$t targ v(xf.xcell.ckgb) val=$&half rise=1 td=$t
end
foreach t 21n 29n 39n 51n
  meas tran lag_rise_$t trig v(xf.xcell.ckg) val=$&half rise=1 td=$t targ v(xf.xcell.ckgb) val=$&half fall=1 td=$t
end

* CLK to Q at 5 fF, gated flop and bcr_dfftg_1
foreach t 24n 44n 94n
  meas tran cq_rise_$t trig v(clk) val=$&half rise=1 td=$t targ v(q) val=$&half rise=1 td=$t
  meas tran tg_rise_$t trig v(clk) val=$&half rise=1 td=$t targ v(qt) val=$&half rise=1 td=$t
end
foreach t 34n 54n
  meas tran cq_fall_$t trig v(clk) val=$&half rise=1 td=$t targ v(q) val=$&half fall=1 td=$t
  meas tran tg_fall_$t trig v(clk) val=$&half rise=1 td=$t targ v(qt) val=$&half fall=1 td=$t
end

* ckg rise: the current MPE delivers to ckg against the currents the keeper NMOS and the CLK
* NMOS draw from it, where ckg crosses VDD/2 after the low-phase D edge at 21 ns and after the
* CLK fall at 30 ns
let pull_up = abs(@m.xf.xcell.xmpe.msky130_fd_pr__pfet_01v8_hvt[id])
let keeper = @m.xf.xcell.xmnk.msky130_fd_pr__special_nfet_01v8[id]
let clock_n = @m.xf.xcell.xmng.msky130_fd_pr__special_nfet_01v8[id]
meas tran up_half_d find pull_up when v(xf.xcell.ckg)=$&half rise=1 td=21n
meas tran keeper_half_d find keeper when v(xf.xcell.ckg)=$&half rise=1 td=21n
meas tran clockn_half_d find clock_n when v(xf.xcell.ckg)=$&half rise=1 td=21n
meas tran up_half_c find pull_up when v(xf.xcell.ckg)=$&half rise=1 td=30n
meas tran keeper_half_c find keeper when v(xf.xcell.ckg)=$&half rise=1 td=30n
meas tran clockn_half_c find clock_n when v(xf.xcell.ckg)=$&half rise=1 td=30n
meas tran keeper_peak_d max keeper from=21n to=23n
meas tran keeper_peak_c max keeper from=30n to=32n

* gated cycles, with a high-phase D pulse in each
meas tran ckg_peak_q0 max v(xf.xcell.ckg) from=56.5n to=90.9n
meas tran ckg_peak_q1 max v(xf.xcell.ckg) from=96.5n to=130n
meas tran ckgb_min_q0 min v(xf.xcell.ckgb) from=56.5n to=90.9n
meas tran ckgb_min_q1 min v(xf.xcell.ckgb) from=96.5n to=130n
meas tran q_max_q0 max v(q) from=56.5n to=95n
meas tran q_min_q1 min v(q) from=96.5n to=130n

* logic: Q after each edge
foreach t 8n 18n 28n 38n 48n 58n 68n 88n 98n 108n 128n
  meas tran q_at_$t find v(q) at=$t
  meas tran qt_at_$t find v(qt) at=$t
end
.endc
.end

bcr_dffcg_1 schematic: gated capture, gated hold and CLK load
* corners: ss_100C_1v60 tt_025C_1v80
.include tests/cases/dffcg_schematic/dffcg_keeper_lk.spice
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* pattern: rising edges at 5 ns + k*10 ns, D toggles in 6 of 24 cycles,
* 1 ns after a rising edge or 1.5 ns after a falling edge
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vd d 0 pwl(0 0 26n 0 26.1n {vdd} 36n {vdd} 36.1n 0 81.5n 0 81.6n {vdd} 126n {vdd} 126.1n 0 171.5n 0
+ 171.6n {vdd} 206n {vdd} 206.1n 0)
xa clk d vgnd vgnd vpwr vpwr q dffcg_keeper_lk
cq q 0 5f

* D held at each level, each with its own clock source for the pin charge
vclk1 clk1 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vclk0 clk0 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xb1 clk1 vpwr vgnd vgnd vpwr vpwr q1 dffcg_keeper_lk
cq1 q1 0 5f
xb0 clk0 vgnd vgnd vgnd vpwr vpwr q0 dffcg_keeper_lk
cq0 q0 0 5f

.save v(clk) v(d) v(q) v(xa.ckg) v(xa.ckgb) v(xa.eq) v(xa.m1) v(xa.s1)
+ v(clk1) v(q1) v(xb1.ckg) i(vclk1) v(clk0) v(q0) v(xb0.ckg) i(vclk0)

.control
set num_threads=1
tran 5p 250n 0 20p
let half = vdd/2
let high = vdd*0.9
let low = vdd*0.1

* Q 4 ns after each rising edge
compose expect values 0 0 0 1 0 0 0 0 1 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0
let qs = vector(25)
meas tran qk find v(q) at=9n
let qs[0] = qk
meas tran qk find v(q) at=19n
let qs[1] = qk
meas tran qk find v(q) at=29n
let qs[2] = qk
meas tran qk find v(q) at=39n
let qs[3] = qk
meas tran qk find v(q) at=49n
let qs[4] = qk
meas tran qk find v(q) at=59n
let qs[5] = qk
meas tran qk find v(q) at=69n
let qs[6] = qk
meas tran qk find v(q) at=79n
let qs[7] = qk
meas tran qk find v(q) at=89n
let qs[8] = qk
meas tran qk find v(q) at=99n
let qs[9] = qk
meas tran qk find v(q) at=109n
let qs[10] = qk
meas tran qk find v(q) at=119n
let qs[11] = qk
meas tran qk find v(q) at=129n
let qs[12] = qk
meas tran qk find v(q) at=139n
let qs[13] = qk
meas tran qk find v(q) at=149n
let qs[14] = qk
meas tran qk find v(q) at=159n
let qs[15] = qk
meas tran qk find v(q) at=169n
let qs[16] = qk
meas tran qk find v(q) at=179n
let qs[17] = qk
meas tran qk find v(q) at=189n
let qs[18] = qk
meas tran qk find v(q) at=199n
let qs[19] = qk
meas tran qk find v(q) at=209n
let qs[20] = qk
meas tran qk find v(q) at=219n
let qs[21] = qk
meas tran qk find v(q) at=229n
let qs[22] = qk
meas tran qk find v(q) at=239n
let qs[23] = qk
meas tran qk find v(q) at=249n
let qs[24] = qk
let bad = 0
let k = 1
while k < 25
  let got = qs[k] gt vdd/2
  if got ne expect[k]
    let bad = bad + 1
    echo "Q wrong after edge $&k"
  end
  let k = k + 1
end
echo "edges_checked = 24"
echo "d_toggles = 6"
echo "q_mismatches = $&bad"

* ckg peak in the low phase of active cycles, and from 1 ns after the last edge in gated cycles
let act_peak = 2*vdd
let gated_peak = -vdd
meas tran pk max v(xa.ckg) from=6n to=15.5n
if pk gt gated_peak
  let gated_peak = pk
end
meas tran pk max v(xa.ckg) from=16n to=25.5n
if pk gt gated_peak
  let gated_peak = pk
end
meas tran pk max v(xa.ckg) from=30n to=35.2n
if pk lt act_peak
  let act_peak = pk
end
meas tran pk max v(xa.ckg) from=40n to=45.2n
if pk lt act_peak
  let act_peak = pk
end
meas tran pk max v(xa.ckg) from=46n to=55.5n
if pk gt gated_peak
  let gated_peak = pk
end
meas tran pk max v(xa.ckg) from=56n to=65.5n
if pk gt gated_peak
  let gated_peak = pk
end
meas tran pk max v(xa.ckg) from=66n to=75.5n
if pk gt gated_peak
  let gated_peak = pk
end
meas tran pk max v(xa.ckg) from=80n to=85.2n
if pk lt act_peak
  let act_peak = pk
end
meas tran pk max v(xa.ckg) from=86n to=95.5n
if pk gt gated_peak
  let gated_peak = pk
end
meas tran pk max v(xa.ckg) from=96n to=105.5n
if pk gt gated_peak
  let gated_peak = pk
end
meas tran pk max v(xa.ckg) from=106n to=115.5n
if pk gt gated_peak
  let gated_peak = pk
end
meas tran pk max v(xa.ckg) from=116n to=125.5n
if pk gt gated_peak
  let gated_peak = pk
end
meas tran pk max v(xa.ckg) from=130n to=135.2n
if pk lt act_peak
  let act_peak = pk
end
meas tran pk max v(xa.ckg) from=136n to=145.5n
if pk gt gated_peak
  let gated_peak = pk
end
meas tran pk max v(xa.ckg) from=146n to=155.5n
if pk gt gated_peak
  let gated_peak = pk
end
meas tran pk max v(xa.ckg) from=156n to=165.5n
if pk gt gated_peak
  let gated_peak = pk
end
meas tran pk max v(xa.ckg) from=170n to=175.2n
if pk lt act_peak
  let act_peak = pk
end
meas tran pk max v(xa.ckg) from=176n to=185.5n
if pk gt gated_peak
  let gated_peak = pk
end
meas tran pk max v(xa.ckg) from=186n to=195.5n
if pk gt gated_peak
  let gated_peak = pk
end
meas tran pk max v(xa.ckg) from=196n to=205.5n
if pk gt gated_peak
  let gated_peak = pk
end
meas tran pk max v(xa.ckg) from=210n to=215.2n
if pk lt act_peak
  let act_peak = pk
end
meas tran pk max v(xa.ckg) from=216n to=225.5n
if pk gt gated_peak
  let gated_peak = pk
end
meas tran pk max v(xa.ckg) from=226n to=235.5n
if pk gt gated_peak
  let gated_peak = pk
end
meas tran pk max v(xa.ckg) from=236n to=245.5n
if pk gt gated_peak
  let gated_peak = pk
end
let act_pct = 100*act_peak/vdd
let gated_pct = 100*gated_peak/vdd
echo "ckg_active_peak_pct = $&act_pct"
echo "ckg_gated_peak_pct = $&gated_pct"

* cycle 4 (D moved while CLK was high) and cycle 8 (D moved while CLK was low)
meas tran t1 trig v(clk) val=$&half td=39n fall=1 targ v(xa.ckg) val=$&high td=39n rise=1
meas tran t2 trig v(xa.ckg) val=$&low td=39n rise=1 targ v(xa.ckg) val=$&high td=39n rise=1
meas tran t3 trig v(d) val=$&half td=81n rise=1 targ v(xa.ckg) val=$&high td=81n rise=1
meas tran t4 trig v(clk) val=$&half td=44n rise=1 targ v(xa.ckg) val=$&low td=44n fall=1
meas tran t5 trig v(clk) val=$&half td=84n rise=1 targ v(q) val=$&half td=84n rise=1
meas tran t6 trig v(clk) val=$&half td=44n rise=1 targ v(q) val=$&half td=44n fall=1
let t1 = t1*1e12
let t2 = t2*1e12
let t3 = t3*1e12
let t4 = t4*1e12
let t5 = t5*1e12
let t6 = t6*1e12
echo "ckg_clk_fall_to_90pct_ps = $&t1"
echo "ckg_rise_10_90_ps = $&t2"
echo "ckg_d_to_90pct_ps = $&t3"
echo "ckg_clk_rise_to_10pct_ps = $&t4"
echo "tcq_rise_ps = $&t5"
echo "tcq_fall_ps = $&t6"

* held runs from 2 ns after the first edge, CLK charge over the edges at 55 ns and 60 ns
meas tran ck_max max v(xb1.ckg) from=7n to=245.5n
meas tran ck_min min v(xb1.ckg) from=7n to=245.5n
meas tran q_max max v(q1) from=7n to=249n
meas tran q_min min v(q1) from=7n to=249n
meas tran qr integ i(vclk1) from=54.8n to=58n
meas tran qf integ i(vclk1) from=59.8n to=63n
let ck_max = ck_max*1e3
let ck_min = ck_min*1e3
let q_move = (vdd - q_min)*1e3
let cr = -qr/vdd*1e15
let cf = qf/vdd*1e15
echo "held_d1_ckg_max_mv = $&ck_max"
echo "held_d1_ckg_min_mv = $&ck_min"
echo "held_d1_q_excursion_mv = $&q_move"
echo "cclk_rise_d1_ff = $&cr"
echo "cclk_fall_d1_ff = $&cf"
meas tran ck_max max v(xb0.ckg) from=7n to=245.5n
meas tran ck_min min v(xb0.ckg) from=7n to=245.5n
meas tran q_max max v(q0) from=7n to=249n
meas tran q_min min v(q0) from=7n to=249n
meas tran qr integ i(vclk0) from=54.8n to=58n
meas tran qf integ i(vclk0) from=59.8n to=63n
let ck_max = ck_max*1e3
let ck_min = ck_min*1e3
let q_move = q_max*1e3
let cr = -qr/vdd*1e15
let cf = qf/vdd*1e15
echo "held_d0_ckg_max_mv = $&ck_max"
echo "held_d0_ckg_min_mv = $&ck_min"
echo "held_d0_q_excursion_mv = $&q_move"
echo "cclk_rise_d0_ff = $&cr"
echo "cclk_fall_d0_ff = $&cf"
.endc
.end

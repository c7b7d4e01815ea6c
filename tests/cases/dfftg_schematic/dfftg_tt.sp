bcr_dfftg_1 schematic: capture, storage holds, clock-to-Q and CLK load, tt 1.8 V 25 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include tests/cases/dfftg_schematic/bcr_dfftg_1.spice
.temp 25
.param vdd=1.8

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* capture: rising edges at 5 ns + k*10 ns, D moves 2 ns after each falling edge
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vd d 0 pwl(0n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0 62n 0 62.1n {vdd} 92n {vdd} 92.1n 0
+ 102n 0 102.1n {vdd} 112n {vdd} 112.1n 0 142n 0 142.1n {vdd} 152n {vdd} 152.1n 0 162n 0 162.1n {vdd}
+ 182n {vdd} 182.1n 0 192n 0 192.1n {vdd})
xf clk d vgnd vgnd vpwr vpwr q bcr_dfftg_1
cq q 0 5f

* holds: low after a 1, low after a 0, high after a 1, high after a 0, then one more capture
* D is moved to the opposite level inside every hold
vclkh clkh 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 1015n 0 1015.1n {vdd} 1020n {vdd} 1020.1n 0
+ 2025n 0 2025.1n {vdd} 3025n {vdd} 3025.1n 0 3035n 0 3035.1n {vdd} 4035n {vdd} 4035.1n 0
+ 4045n 0 4045.1n {vdd})
vdh dh 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 1022n 0 1022.1n {vdd} 2030n {vdd} 2030.1n 0 3040n 0 3040.1n {vdd})
xh clkh dh vgnd vgnd vpwr vpwr qh bcr_dfftg_1
cqh qh 0 5f

.save v(clk) v(d) v(q) i(vclk) v(clkh) v(dh) v(qh) v(xh.s1) v(xh.m1)

* Q sampled 4.45 ns after each rising edge
.meas tran q00 find v(q) at=9.5n
.meas tran q01 find v(q) at=19.5n
.meas tran q02 find v(q) at=29.5n
.meas tran q03 find v(q) at=39.5n
.meas tran q04 find v(q) at=49.5n
.meas tran q05 find v(q) at=59.5n
.meas tran q06 find v(q) at=69.5n
.meas tran q07 find v(q) at=79.5n
.meas tran q08 find v(q) at=89.5n
.meas tran q09 find v(q) at=99.5n
.meas tran q10 find v(q) at=109.5n
.meas tran q11 find v(q) at=119.5n
.meas tran q12 find v(q) at=129.5n
.meas tran q13 find v(q) at=139.5n
.meas tran q14 find v(q) at=149.5n
.meas tran q15 find v(q) at=159.5n
.meas tran q16 find v(q) at=169.5n
.meas tran q17 find v(q) at=179.5n
.meas tran q18 find v(q) at=189.5n
.meas tran q19 find v(q) at=199.5n

* clock-to-Q at edge 6 (Q rises) and edge 9 (Q falls)
.meas tran tcq_rise trig v(clk) val={vdd/2} td=64n rise=1 targ v(q) val={vdd/2} td=64n rise=1
.meas tran tcq_fall trig v(clk) val={vdd/2} td=94n rise=1 targ v(q) val={vdd/2} td=94n fall=1

* CLK charge over edge 7 (Q steady) and edge 6 (Q rises)
.meas tran qclk_steady integ i(vclk) from=74.8n to=77n
.meas tran qclk_toggle integ i(vclk) from=64.8n to=67n

* Q level at the start of each hold and its full range through the hold
.meas tran qh_lo1 find v(qh) at=11n
.meas tran qh_lo1_max max v(qh) from=11n to=1015n
.meas tran qh_lo1_min min v(qh) from=11n to=1015n
.meas tran qh_lo0 find v(qh) at=1021n
.meas tran qh_lo0_max max v(qh) from=1021n to=2025n
.meas tran qh_lo0_min min v(qh) from=1021n to=2025n
.meas tran qh_hi1 find v(qh) at=2027n
.meas tran qh_hi1_max max v(qh) from=2027n to=3030n
.meas tran qh_hi1_min min v(qh) from=2027n to=3030n
.meas tran qh_hi0 find v(qh) at=3037n
.meas tran qh_hi0_max max v(qh) from=3037n to=4040n
.meas tran qh_hi0_min min v(qh) from=3037n to=4040n
.meas tran qh_end find v(qh) at=4055n
.meas tran s1_lo1_min min v(xh.s1) from=11n to=1015n
.meas tran s1_lo0_max max v(xh.s1) from=1021n to=2025n
.meas tran m1_hi1_max max v(xh.m1) from=2027n to=3025n
.meas tran m1_hi0_min min v(xh.m1) from=3037n to=4035n

.control
set num_threads=1
tran 10p 4060n

let vdd = 1.8
compose expect values 1 0 1 1 0 0 1 1 1 0 1 0 0 0 1 0 1 1 0 1
let qs = vector(20)
let qs[0] = q00
let qs[1] = q01
let qs[2] = q02
let qs[3] = q03
let qs[4] = q04
let qs[5] = q05
let qs[6] = q06
let qs[7] = q07
let qs[8] = q08
let qs[9] = q09
let qs[10] = q10
let qs[11] = q11
let qs[12] = q12
let qs[13] = q13
let qs[14] = q14
let qs[15] = q15
let qs[16] = q16
let qs[17] = q17
let qs[18] = q18
let qs[19] = q19
let cap_pass = 0
let k = 0
while k < 20
  let got = qs[k] gt vdd/2
  if got eq expect[k]
    let cap_pass = cap_pass + 1
  else
    echo "capture FAIL at edge $&k"
  end
  let k = k + 1
end
echo "capture pass = $&cap_pass of 20"

let hold_pass = 0
let move = qh_lo1_max - qh_lo1_min
echo "hold low after 1: Q = $&qh_lo1 moved = $&move"
if qh_lo1 gt vdd/2 and move lt 0.1*vdd
  let hold_pass = hold_pass + 1
end
let move = qh_lo0_max - qh_lo0_min
echo "hold low after 0: Q = $&qh_lo0 moved = $&move"
if qh_lo0 lt vdd/2 and move lt 0.1*vdd
  let hold_pass = hold_pass + 1
end
let move = qh_hi1_max - qh_hi1_min
echo "hold high after 1: Q = $&qh_hi1 moved = $&move"
if qh_hi1 gt vdd/2 and move lt 0.1*vdd
  let hold_pass = hold_pass + 1
end
let move = qh_hi0_max - qh_hi0_min
echo "hold high after 0: Q = $&qh_hi0 moved = $&move"
if qh_hi0 lt vdd/2 and move lt 0.1*vdd
  let hold_pass = hold_pass + 1
end
if qh_end gt vdd/2
  let hold_pass = hold_pass + 1
end
echo "capture after holds: Q = $&qh_end"
echo "hold pass = $&hold_pass of 5"

let tcq_rise_ps = tcq_rise*1e12
let tcq_fall_ps = tcq_fall*1e12
echo "clock-to-Q rise_ps = $&tcq_rise_ps fall_ps = $&tcq_fall_ps"
let cclk_steady = -qclk_steady/vdd*1e15
let cclk_toggle = -qclk_toggle/vdd*1e15
echo "CLK load Q_steady_fF = $&cclk_steady Q_toggle_fF = $&cclk_toggle"
.endc
.end

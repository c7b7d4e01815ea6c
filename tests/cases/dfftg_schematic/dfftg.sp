bcr_dfftg_1 schematic: capture, storage holds, clock-to-Q and CLK load
* corners: ss_100C_1v60 tt_025C_1v80
.include cdl/bcr_dfftg_1.cdl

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

.csparam vdd={vdd}

.control
set num_threads=1
let half = vdd/2
let tenth = vdd/10

* capture, sampled 4.45 ns after each rising edge
tran 10p 205n
compose expect values 1 0 1 1 0 0 1 1 1 0 1 0 0 0 1 0 1 1 0 1
let capture_pass = 0
let k = 0
while k < 20
  let t = 9.5e-9 + k*10e-9
  meas tran q$&k find v(q) at=$&t
  let got = q$&k gt half
  if got eq expect[k]
    let capture_pass = capture_pass + 1
  else
    echo "capture FAIL at edge $&k"
  end
  let k = k + 1
end
echo "capture pass = $&capture_pass of 20"

* clock-to-Q at edge 6 (Q rises) and edge 9 (Q falls)
meas tran tcq_rise trig v(clk) val=$&half td=64n rise=1 targ v(q) val=$&half td=64n rise=1
meas tran tcq_fall trig v(clk) val=$&half td=94n rise=1 targ v(q) val=$&half td=94n fall=1
let tcq_rise_ps = tcq_rise*1e12
let tcq_fall_ps = tcq_fall*1e12
echo "clock-to-Q rise_ps = $&tcq_rise_ps fall_ps = $&tcq_fall_ps"

* CLK charge over edge 7 (Q steady) and edge 6 (Q rises)
meas tran qclk_steady integ i(vclk) from=74.8n to=77n
meas tran qclk_toggle integ i(vclk) from=64.8n to=67n
let cclk_steady = -qclk_steady/vdd*1e15
let cclk_toggle = -qclk_toggle/vdd*1e15
echo "CLK load Q_steady_fF = $&cclk_steady Q_toggle_fF = $&cclk_toggle"

* holds, with Q range over each
tran 200p 4060n
let hold_pass = 0

meas tran qh_lo1 find v(qh) at=11n
meas tran qh_lo1_max max v(qh) from=11n to=1015n
meas tran qh_lo1_min min v(qh) from=11n to=1015n
meas tran s1_lo1_min min v(xh.s1) from=11n to=1015n
let move = qh_lo1_max - qh_lo1_min
echo "hold low after 1: Q = $&qh_lo1 moved = $&move"
if qh_lo1 gt half and move lt tenth
  let hold_pass = hold_pass + 1
end

meas tran qh_lo0 find v(qh) at=1021n
meas tran qh_lo0_max max v(qh) from=1021n to=2025n
meas tran qh_lo0_min min v(qh) from=1021n to=2025n
meas tran s1_lo0_max max v(xh.s1) from=1021n to=2025n
let move = qh_lo0_max - qh_lo0_min
echo "hold low after 0: Q = $&qh_lo0 moved = $&move"
if qh_lo0 lt half and move lt tenth
  let hold_pass = hold_pass + 1
end

meas tran qh_hi1 find v(qh) at=2027n
meas tran qh_hi1_max max v(qh) from=2027n to=3025n
meas tran qh_hi1_min min v(qh) from=2027n to=3025n
meas tran m1_hi1_max max v(xh.m1) from=2027n to=3025n
let move = qh_hi1_max - qh_hi1_min
echo "hold high after 1: Q = $&qh_hi1 moved = $&move"
if qh_hi1 gt half and move lt tenth
  let hold_pass = hold_pass + 1
end

meas tran qh_hi0 find v(qh) at=3037n
meas tran qh_hi0_max max v(qh) from=3037n to=4035n
meas tran qh_hi0_min min v(qh) from=3037n to=4035n
meas tran m1_hi0_min min v(xh.m1) from=3037n to=4035n
let move = qh_hi0_max - qh_hi0_min
echo "hold high after 0: Q = $&qh_hi0 moved = $&move"
if qh_hi0 lt half and move lt tenth
  let hold_pass = hold_pass + 1
end

meas tran qh_end find v(qh) at=4055n
echo "capture after holds: Q = $&qh_end"
if qh_end gt half
  let hold_pass = hold_pass + 1
end
echo "hold pass = $&hold_pass of 5"
.endc
.end

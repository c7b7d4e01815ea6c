bcr_dffcg_1 extracted: energy per cycle with D = Q and with D toggling, beside bcr_dfftg_1 and sky130_fd_sc_hd__dfxtp_1
.include build/extracted/bcr_dffcg_1.spice
.include build/extracted/bcr_dfftg_1.spice
.include build/extracted/sky130_fd_sc_hd__dfxtp_1.spice
.csparam vdd={vdd}

vgnd vgnd 0 0

* Every flop has its own VPWR source and its own CLK source, an ideal 100 ps ramp rising at
* 5 ns + k*10 ns. The eq flops hold D = Q = 0. In the tog flops D moves 2 ns after each rising
* edge, so every low phase sees D different from Q and every edge captures.
* cg is bcr_dffcg_1, tg bcr_dfftg_1 and hd sky130_fd_sc_hd__dfxtp_1.
vdtog dtog 0 pulse(0 {vdd} 7n 100p 100p 9.9n 20n)

vccgeq ckcgeq 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vpcgeq pcgeq 0 {vdd}
xcgeq ckcgeq vgnd vgnd vgnd pcgeq pcgeq qcgeq bcr_dffcg_1
vccgtog ckcgtog 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vpcgtog pcgtog 0 {vdd}
xcgtog ckcgtog dtog vgnd vgnd pcgtog pcgtog qcgtog bcr_dffcg_1

vctgeq cktgeq 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vptgeq ptgeq 0 {vdd}
xtgeq cktgeq vgnd vgnd vgnd ptgeq ptgeq qtgeq bcr_dfftg_1
vctgtog cktgtog 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vptgtog ptgtog 0 {vdd}
xtgtog cktgtog dtog vgnd vgnd ptgtog ptgtog qtgtog bcr_dfftg_1

vchdeq ckhdeq 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vphdeq phdeq 0 {vdd}
xhdeq ckhdeq vgnd vgnd vgnd phdeq phdeq qhdeq sky130_fd_sc_hd__dfxtp_1
vchdtog ckhdtog 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vphdtog phdtog 0 {vdd}
xhdtog ckhdtog dtog vgnd vgnd phdtog phdtog qhdtog sky130_fd_sc_hd__dfxtp_1

cqcgeq qcgeq 0 5f
cqcgtog qcgtog 0 5f
cqtgeq qtgeq 0 5f
cqtgtog qtgtog 0 5f
cqhdeq qhdeq 0 5f
cqhdtog qhdtog 0 5f
.option noinit
.nodeset v(xcgeq.m1)={vdd} v(xcgeq.s1)=0 v(xcgeq.ckg)=0 v(xcgeq.ckgb)={vdd} v(xcgeq.kn)=0
+ v(xcgtog.m1)={vdd} v(xcgtog.s1)=0 v(xcgtog.ckg)=0 v(xcgtog.ckgb)={vdd} v(xcgtog.kn)=0
+ v(xtgeq.m1)={vdd} v(xtgeq.s1)=0 v(xtgtog.m1)={vdd} v(xtgtog.s1)=0

.control
set norefvalue

* The CLK energy is printed two ways. The source energy (v times i) is largely returned to an
* ideal ramp on the falling edge, so the driver energy, VDD times the charge into the pin, is the
* one that a clock buffer would draw. The window holds 100 cycles from 22 ns, not 200, because the
* pattern repeats every two cycles and 200 cycles at a 5 ps step take about 20 minutes (a 10 ps
* step moved the CLK driver energies by up to 5%).
let cycles = 100
let start = 22e-9
let stop = start + cycles*10e-9
tran 5p $&stop 0 5p

foreach c cg tg hd
  foreach a eq tog
    let pclk = -v(ck{$c}{$a})*i(vc{$c}{$a})
    let iclk = -i(vc{$c}{$a})
    let iclkin = (iclk + abs(iclk))/2
    meas tran qpwr integ i(vp{$c}{$a}) from=$&start to=$&stop > /dev/null
    meas tran eclk integ pclk from=$&start to=$&stop > /dev/null
    meas tran qclk integ iclkin from=$&start to=$&stop > /dev/null
    meas tran eclkrise integ pclk from=104.95n to=106n > /dev/null
    meas tran qpin integ iclk from=104.95n to=106n > /dev/null
    let e_vpwr_{$c}{$a} = -qpwr*vdd/cycles
    let e_clk_source_{$c}{$a} = eclk/cycles
    let e_clk_driver_{$c}{$a} = qclk*vdd/cycles
    let e_total_{$c}{$a} = e_vpwr_{$c}{$a} + e_clk_driver_{$c}{$a}
    let e_clk_source_rise_{$c}{$a} = eclkrise
    let c_pin_{$c}{$a} = qpin/vdd
  end
  let e_data_vpwr_{$c} = e_vpwr_{$c}tog - e_vpwr_{$c}eq
  let e_data_total_{$c} = e_total_{$c}tog - e_total_{$c}eq
end

echo "cycles = $&cycles"
echo "energy per cycle in fJ, pin capacitance in fF (rising edge at 105 ns)"
foreach c cg tg hd
  foreach a eq tog
    foreach f e_vpwr e_clk_source e_clk_driver e_total e_clk_source_rise
      let value = {$f}_{$c}{$a}*1e15
      echo "{$f}_{$c}{$a} = $&value"
    end
    let value = c_pin_{$c}{$a}*1e15
    echo "c_pin_{$c}{$a} = $&value"
  end
  let value = e_data_vpwr_{$c}*1e15
  echo "e_data_vpwr_{$c} = $&value"
  let value = e_data_total_{$c}*1e15
  echo "e_data_total_{$c} = $&value"
end

echo "bcr_dffcg_1 over sky130_fd_sc_hd__dfxtp_1 (hd) and over bcr_dfftg_1 (tg)"
foreach o hd tg
  foreach a eq tog
    foreach f e_vpwr e_clk_source e_clk_driver e_total
      let value = {$f}_cg{$a}/{$f}_{$o}{$a}
      echo "ratio_{$f}_{$a}_cg_over_{$o} = $&value"
    end
  end
  foreach f e_data_vpwr e_data_total
    let value = {$f}_cg/{$f}_{$o}
    echo "ratio_{$f}_cg_over_{$o} = $&value"
  end
end

* hand check on dfxtp_1 with D = Q: the pin charge of one rising edge as C, C VDD^2 against the
* driver energy per cycle, and C VDD^2 / 2 against the source energy of the rising edge
let cv2 = c_pin_hdeq*vdd*vdd*1e15
let half_cv2 = cv2/2
let driver = e_clk_driver_hdeq*1e15
let source = e_clk_source_hdeq*1e15
let rise = e_clk_source_rise_hdeq*1e15
echo "check_hd_c_pin_vdd2 = $&cv2"
echo "check_hd_e_clk_driver_cycle = $&driver"
echo "check_hd_half_c_pin_vdd2 = $&half_cv2"
echo "check_hd_e_clk_source_rise = $&rise"
echo "check_hd_e_clk_source_cycle = $&source"
.endc
.end

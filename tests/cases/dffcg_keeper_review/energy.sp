bcr_dffcg_1 keeper review: energy per cycle with D = Q and with D toggling, at 10 ns
.include cdl/bcr_dffcg_1.cdl
.include tests/cases/dffcg_keeper_review/cells/parasitics.sp
.include tests/cases/dffcg_keeper_review/cells/dffcg_est.sp
.include tests/cases/dffcg_keeper_review/cells/variants.sp
.include build/extracted/sky130_fd_sc_hd__dfxtp_1.spice
.include build/extracted/bcr_dfftg_1.spice
.csparam vdd={vdd}

* CLK rises at 5 ns + 10k. D = Q = 0 from 10 to 60 ns, D rises at 62 ns and D = Q = 1 from 70 to
* 120 ns. From 127 ns D changes 2 ns after every rising edge, so 130 to 230 ns holds ten captures.
* Each flop has its own supply, CLK and D sources and 5 fF on Q.
vpwr_f vpwr_f 0 {vdd}
vclk_f clk_f 0 pulse(0 {vdd} 4.967n 66p 66p 4.934n 10n)
vd_f d_f 0 pwl(0 0 61.967n 0 62.033n {vdd} 126.967n {vdd} 127.033n 0 136.967n 0 137.033n {vdd}
+ 146.967n {vdd} 147.033n 0 156.967n 0 157.033n {vdd} 166.967n {vdd} 167.033n 0
+ 176.967n 0 177.033n {vdd} 186.967n {vdd} 187.033n 0 196.967n 0 197.033n {vdd}
+ 206.967n {vdd} 207.033n 0 216.967n 0 217.033n {vdd} 226.967n {vdd} 227.033n 0)
xf clk_f d_f 0 0 vpwr_f vpwr_f q_f dffcg_est
cq_f q_f 0 5f

vpwr_k vpwr_k 0 {vdd}
vclk_k clk_k 0 pulse(0 {vdd} 4.967n 66p 66p 4.934n 10n)
vd_k d_k 0 pwl(0 0 61.967n 0 62.033n {vdd} 126.967n {vdd} 127.033n 0 136.967n 0 137.033n {vdd}
+ 146.967n {vdd} 147.033n 0 156.967n 0 157.033n {vdd} 166.967n {vdd} 167.033n 0
+ 176.967n 0 177.033n {vdd} 186.967n {vdd} 187.033n 0 196.967n 0 197.033n {vdd}
+ 206.967n {vdd} 207.033n 0 216.967n 0 217.033n {vdd} 226.967n {vdd} 227.033n 0)
xk clk_k d_k 0 0 vpwr_k vpwr_k q_k dffcg_slck_gate
cq_k q_k 0 5f

vpwr_d vpwr_d 0 {vdd}
vclk_d clk_d 0 pulse(0 {vdd} 4.967n 66p 66p 4.934n 10n)
vd_d d_d 0 pwl(0 0 61.967n 0 62.033n {vdd} 126.967n {vdd} 127.033n 0 136.967n 0 137.033n {vdd}
+ 146.967n {vdd} 147.033n 0 156.967n 0 157.033n {vdd} 166.967n {vdd} 167.033n 0
+ 176.967n 0 177.033n {vdd} 186.967n {vdd} 187.033n 0 196.967n 0 197.033n {vdd}
+ 206.967n {vdd} 207.033n 0 216.967n 0 217.033n {vdd} 226.967n {vdd} 227.033n 0)
xd clk_d d_d 0 0 vpwr_d vpwr_d q_d sky130_fd_sc_hd__dfxtp_1
cq_d q_d 0 5f

vpwr_t vpwr_t 0 {vdd}
vclk_t clk_t 0 pulse(0 {vdd} 4.967n 66p 66p 4.934n 10n)
vd_t d_t 0 pwl(0 0 61.967n 0 62.033n {vdd} 126.967n {vdd} 127.033n 0 136.967n 0 137.033n {vdd}
+ 146.967n {vdd} 147.033n 0 156.967n 0 157.033n {vdd} 166.967n {vdd} 167.033n 0
+ 176.967n 0 177.033n {vdd} 186.967n {vdd} 187.033n 0 196.967n 0 197.033n {vdd}
+ 206.967n {vdd} 207.033n 0 216.967n 0 217.033n {vdd} 226.967n {vdd} 227.033n 0)
xt clk_t d_t 0 0 vpwr_t vpwr_t q_t bcr_dfftg_1
cq_t q_t 0 5f

vpwr_l vpwr_l 0 {vdd}
vclk_l clk_l 0 pulse(0 {vdd} 4.967n 66p 66p 4.934n 10n)
vd_l d_l 0 pwl(0 0 61.967n 0 62.033n {vdd} 126.967n {vdd} 127.033n 0 136.967n 0 137.033n {vdd}
+ 146.967n {vdd} 147.033n 0 156.967n 0 157.033n {vdd} 166.967n {vdd} 167.033n 0
+ 176.967n 0 177.033n {vdd} 186.967n {vdd} 187.033n 0 196.967n 0 197.033n {vdd}
+ 206.967n {vdd} 207.033n 0 216.967n 0 217.033n {vdd} 226.967n {vdd} 227.033n 0)
xl clk_l d_l 0 0 vpwr_l vpwr_l q_l dffcg_lean
cq_l q_l 0 5f

.save all
.save @m.xf.xcell.xmpg.msky130_fd_pr__pfet_01v8_hvt[id] @m.xf.xcell.xmpb.msky130_fd_pr__pfet_01v8_hvt[id]
.save @m.xf.xcell.xmpq.msky130_fd_pr__pfet_01v8_hvt[id]
.tran 5p 230n 0 5p

.control
run
foreach c f k d t l
  let supply = -vdd*i(vpwr_$c)
  let clock = -vdd*i(vclk_$c)
  let clock = clock*(clock gt 0)
  let data = -vdd*i(vd_$c)
  let data = data*(data gt 0)
  meas tran e_q0 integ supply from=10n to=60n
  meas tran e_q1 integ supply from=70n to=120n
  meas tran e_tog integ supply from=130n to=230n
  meas tran c_q0 integ clock from=10n to=60n
  meas tran c_q1 integ clock from=70n to=120n
  meas tran c_tog integ clock from=130n to=230n
  meas tran d_tog integ data from=130n to=230n
  let equal = (e_q0 + e_q1 + c_q0 + c_q1)/10
  let toggle = (e_tog + c_tog)/10
  let clock_equal = (c_q0 + c_q1)/10
  let change = toggle - equal
  let data_pin = d_tog/10
  echo "energy $c equal $&equal toggle $&toggle change $&change clock_pin_equal $&clock_equal d_pin_per_change $&data_pin"
end

* VPWR charge per data change through the CLK PMOS (ckg and x), the ckgb inverter PMOS and the
* output PMOS of the gated flop, as energy
let gate_p = abs(@m.xf.xcell.xmpg.msky130_fd_pr__pfet_01v8_hvt[id])*vdd
let inverter_p = abs(@m.xf.xcell.xmpb.msky130_fd_pr__pfet_01v8_hvt[id])*vdd
let output_p = abs(@m.xf.xcell.xmpq.msky130_fd_pr__pfet_01v8_hvt[id])*vdd
meas tran e_gate integ gate_p from=130n to=230n
meas tran e_inverter integ inverter_p from=130n to=230n
meas tran e_output integ output_p from=130n to=230n
let e_gate = e_gate/10
let e_inverter = e_inverter/10
let e_output = e_output/10
echo "energy f per change through CLK PMOS $&e_gate ckgb PMOS $&e_inverter Q PMOS $&e_output"
.endc
.end

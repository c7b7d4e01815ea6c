bcr_dffcg_1 review: energy per cycle with D equal to Q and with D toggling, and the D, Q and storage node loads of the two comparators
* corners: ss_100C_1v60 tt_025C_1v80
.include tests/cases/dffcg_review/dffcg_variants.spice
.csparam vdd={vdd}

vgnd vgnd 0 0
vhi hi 0 {vdd}

* CLK rises at 5 ns + k*10 ns. In the toggling case D moves 2 ns after each rising edge, so every
* low phase sees D different from Q. Every flop has its own clock source and supply.
* d is the drawn cell, s the planned comparator on the drawn gate and keeper, p the planned cell
* as written. g0 and g1 hold D = Q = 0 and 1, a toggles D.
vdtog dtog 0 pulse(0 {vdd} 7n 100p 100p 9.9n 20n)

vcdg0 cdg0 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vpdg0 pdg0 0 {vdd}
xdg0 cdg0 vgnd vgnd vgnd pdg0 pdg0 qdg0 dffcg_split
vcdg1 cdg1 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vpdg1 pdg1 0 {vdd}
xdg1 cdg1 hi vgnd vgnd pdg1 pdg1 qdg1 dffcg_split
vcda cda 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vpda pda 0 {vdd}
xda cda dtog vgnd vgnd pda pda qda dffcg_split

vcsg0 csg0 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vpsg0 psg0 0 {vdd}
xsg0 csg0 vgnd vgnd vgnd psg0 psg0 qsg0 dffcg_plan wpe=0.84 lk=2.5
vcsg1 csg1 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vpsg1 psg1 0 {vdd}
xsg1 csg1 hi vgnd vgnd psg1 psg1 qsg1 dffcg_plan wpe=0.84 lk=2.5
vcsa csa 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vpsa psa 0 {vdd}
xsa csa dtog vgnd vgnd psa psa qsa dffcg_plan wpe=0.84 lk=2.5

vcpg0 cpg0 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vppg0 ppg0 0 {vdd}
xpg0 cpg0 vgnd vgnd vgnd ppg0 ppg0 qpg0 dffcg_plan
vcpg1 cpg1 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vppg1 ppg1 0 {vdd}
xpg1 cpg1 hi vgnd vgnd ppg1 ppg1 qpg1 dffcg_plan

cqdg0 qdg0 0 5f
cqdg1 qdg1 0 5f
cqda qda 0 5f
cqsg0 qsg0 0 5f
cqsg1 qsg1 0 5f
cqsa qsa 0 5f
cqpg0 qpg0 0 5f
cqpg1 qpg1 0 5f
.nodeset v(xdg0.m1)={vdd} v(xdg0.s1)=0 v(xdg0.ckg)=0 v(xdg1.m1)=0 v(xdg1.s1)={vdd} v(xdg1.ckg)=0
+ v(xsg0.m1)={vdd} v(xsg0.s1)=0 v(xsg0.ckg)=0 v(xsg1.m1)=0 v(xsg1.s1)={vdd} v(xsg1.ckg)=0
+ v(xpg0.m1)={vdd} v(xpg0.s1)=0 v(xpg0.ckg)=0 v(xpg1.m1)=0 v(xpg1.s1)={vdd} v(xpg1.ckg)=0
+ v(xda.m1)={vdd} v(xda.s1)=0 v(xda.ckg)=0 v(xsa.m1)={vdd} v(xsa.s1)=0 v(xsa.ckg)=0

* pin loads: the comparator devices alone, with the rest of each comparator at its levels.
* The drawn comparator takes D and Q, the planned one takes D, s1 and s2 (s2 = !s1).
* Each input ramps up at 2 ns and down at 4 ns, and the charge from its source gives C.
* q0/q1 ramp Q with D at 0/1, s10/s20 and s11/s21 ramp s1 and s2 with D at 0/1, dq0/dq1 ramp D of
* the drawn comparator with Q at 0/1, ds0/ds1 ramp D of the planned one with s1 at 0/1.
.subckt cmp_drawn d q vgnd vpwr
xmnn1 xn d vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmnn2 n q xn vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpn1 n d vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpn2 n q vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmno1 nmid d vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmno2 nmid q vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmno3 eq n nmid vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpo1 po d vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpo2 eq q po vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpo3 eq n vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpe x eq vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
.subckt cmp_plan d s1 s2 vgnd vpwr
xmndb db d vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpdb db d vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmne1 eq d ne1 vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmne2 ne1 s2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmne3 eq db ne2 vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmne4 ne2 s1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpe1 pe d vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpe2 pe s2 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpe3 eq db pe vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpe4 eq s1 pe vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmpe x eq vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
vcap pcap 0 {vdd}
vd0 d0 0 0
vd1 d1 0 {vdd}
vq0 q0 0 pulse(0 {vdd} 2n 100p 100p 1.9n 1)
vq1 q1 0 pulse(0 {vdd} 2n 100p 100p 1.9n 1)
xcq0 d0 q0 vgnd pcap cmp_drawn
xcq1 d1 q1 vgnd pcap cmp_drawn
vs10 s10 0 pulse(0 {vdd} 2n 100p 100p 1.9n 1)
vs20 s20 0 pulse({vdd} 0 2n 100p 100p 1.9n 1)
vs11 s11 0 pulse(0 {vdd} 2n 100p 100p 1.9n 1)
vs21 s21 0 pulse({vdd} 0 2n 100p 100p 1.9n 1)
xcs0 d0 s10 s20 vgnd pcap cmp_plan
xcs1 d1 s11 s21 vgnd pcap cmp_plan
vdq0 dq0 0 pulse(0 {vdd} 2n 100p 100p 1.9n 1)
vdq1 dq1 0 pulse(0 {vdd} 2n 100p 100p 1.9n 1)
vds0 ds0 0 pulse(0 {vdd} 2n 100p 100p 1.9n 1)
vds1 ds1 0 pulse(0 {vdd} 2n 100p 100p 1.9n 1)
xcdq0 dq0 d0 vgnd pcap cmp_drawn
xcdq1 dq1 d1 vgnd pcap cmp_drawn
xcds0 ds0 d0 d1 vgnd pcap cmp_plan
xcds1 ds1 d1 d0 vgnd pcap cmp_plan

.control
set num_threads=1
tran 5p 105n 0 5p

* supply energy per cycle over the eight cycles from 25 ns, and the CLK pin charge over the
* rising edge at 55 ns as a capacitance
foreach c dg0 dg1 da sg0 sg1 sa pg0 pg1
  meas tran qc integ i(vc{$c}) from=54.9n to=56n
  meas tran qp integ i(vp{$c}) from=25n to=105n
  let cclk = -qc/vdd*1e15
  let epwr = -qp*vdd/8*1e15
  meas tran ckgpk max v(x{$c}.ckg) from=25n to=105n
  echo "$c epwr_fj_per_cycle = $&epwr cclk_rise_ff = $&cclk ckg_peak = $&ckgpk"
end

* comparator pin loads, mean of the rising and the falling ramp
foreach v q0 q1 s10 s20 s11 s21 dq0 dq1 ds0 ds1
  meas tran qr integ i(v{$v}) from=1.9n to=3.9n
  meas tran qf integ i(v{$v}) from=3.9n to=6n
  let cff = (abs(qr) + abs(qf))/2/vdd*1e15
  echo "pin $v c_ff = $&cff"
end
.endc
.end

bcr_dffcg_1 keeper length sweep: gate against keeper, held ckg and power-up, ss 1.6 V 100 C
* corners: ss_100C_1v60
.include tests/cases/dffcg_schematic/dffcg_keeper_lk.spice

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

* no 0.5 um point: at ss the W=0.42 hvt PMOS model fails its BSIM4 parameter check for L of 0.45 to 0.6 um
xf025 clkf df vgnd vgnd vpwr vpwr qf025 dffcg_keeper_lk lk=0.25
cqf025 qf025 0 5f
xs025 clks ds vgnd vgnd vpwr vpwr qs025 dffcg_keeper_lk lk=0.25
cqs025 qs025 0 5f
xp0025 clkp vgnd vgnd vgnd vpwr vpwr qp0025 dffcg_keeper_lk lk=0.25
cqp0025 qp0025 0 5f
xp1025 clkp dp1 vgnd vgnd vpwr vpwr qp1025 dffcg_keeper_lk lk=0.25
cqp1025 qp1025 0 5f
xf100 clkf df vgnd vgnd vpwr vpwr qf100 dffcg_keeper_lk lk=1.0
cqf100 qf100 0 5f
xs100 clks ds vgnd vgnd vpwr vpwr qs100 dffcg_keeper_lk lk=1.0
cqs100 qs100 0 5f
xp0100 clkp vgnd vgnd vgnd vpwr vpwr qp0100 dffcg_keeper_lk lk=1.0
cqp0100 qp0100 0 5f
xp1100 clkp dp1 vgnd vgnd vpwr vpwr qp1100 dffcg_keeper_lk lk=1.0
cqp1100 qp1100 0 5f
xf150 clkf df vgnd vgnd vpwr vpwr qf150 dffcg_keeper_lk lk=1.5
cqf150 qf150 0 5f
xs150 clks ds vgnd vgnd vpwr vpwr qs150 dffcg_keeper_lk lk=1.5
cqs150 qs150 0 5f
xp0150 clkp vgnd vgnd vgnd vpwr vpwr qp0150 dffcg_keeper_lk lk=1.5
cqp0150 qp0150 0 5f
xp1150 clkp dp1 vgnd vgnd vpwr vpwr qp1150 dffcg_keeper_lk lk=1.5
cqp1150 qp1150 0 5f
xf200 clkf df vgnd vgnd vpwr vpwr qf200 dffcg_keeper_lk lk=2.0
cqf200 qf200 0 5f
xs200 clks ds vgnd vgnd vpwr vpwr qs200 dffcg_keeper_lk lk=2.0
cqs200 qs200 0 5f
xp0200 clkp vgnd vgnd vgnd vpwr vpwr qp0200 dffcg_keeper_lk lk=2.0
cqp0200 qp0200 0 5f
xp1200 clkp dp1 vgnd vgnd vpwr vpwr qp1200 dffcg_keeper_lk lk=2.0
cqp1200 qp1200 0 5f
xf250 clkf df vgnd vgnd vpwr vpwr qf250 dffcg_keeper_lk lk=2.5
cqf250 qf250 0 5f
xs250 clks ds vgnd vgnd vpwr vpwr qs250 dffcg_keeper_lk lk=2.5
cqs250 qs250 0 5f
xp0250 clkp vgnd vgnd vgnd vpwr vpwr qp0250 dffcg_keeper_lk lk=2.5
cqp0250 qp0250 0 5f
xp1250 clkp dp1 vgnd vgnd vpwr vpwr qp1250 dffcg_keeper_lk lk=2.5
cqp1250 qp1250 0 5f
xf300 clkf df vgnd vgnd vpwr vpwr qf300 dffcg_keeper_lk lk=3.0
cqf300 qf300 0 5f
xs300 clks ds vgnd vgnd vpwr vpwr qs300 dffcg_keeper_lk lk=3.0
cqs300 qs300 0 5f
xp0300 clkp vgnd vgnd vgnd vpwr vpwr qp0300 dffcg_keeper_lk lk=3.0
cqp0300 qp0300 0 5f
xp1300 clkp dp1 vgnd vgnd vpwr vpwr qp1300 dffcg_keeper_lk lk=3.0
cqp1300 qp1300 0 5f
xf400 clkf df vgnd vgnd vpwr vpwr qf400 dffcg_keeper_lk lk=4.0
cqf400 qf400 0 5f
xs400 clks ds vgnd vgnd vpwr vpwr qs400 dffcg_keeper_lk lk=4.0
cqs400 qs400 0 5f
xp0400 clkp vgnd vgnd vgnd vpwr vpwr qp0400 dffcg_keeper_lk lk=4.0
cqp0400 qp0400 0 5f
xp1400 clkp dp1 vgnd vgnd vpwr vpwr qp1400 dffcg_keeper_lk lk=4.0
cqp1400 qp1400 0 5f

* ratioed levels with ckgb held at the rails: gate pull-up against keeper NMOS,
* CLK NMOS against keeper PMOS
xtn trip trip vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xtp trip trip vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xua025 xu025 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xub025 up025 vgnd xu025 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xuk025 up025 vpwr vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
xda025 dn025 vpwr vgnd vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xdk025 dn025 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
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
xua250 xu250 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xub250 up250 vgnd xu250 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xuk250 up250 vpwr vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=2.5
xda250 dn250 vpwr vgnd vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xdk250 dn250 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2.5
xua300 xu300 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xub300 up300 vgnd xu300 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xuk300 up300 vpwr vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=3.0
xda300 dn300 vpwr vgnd vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xdk300 dn300 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3.0
xua400 xu400 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xub400 up400 vgnd xu400 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xuk400 up400 vpwr vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
xda400 dn400 vpwr vgnd vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xdk400 dn400 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4.0

* closed loop: ckg forced by vf, keeper driven by its own ckgb inverter,
* net current into ckg with the pull-up on (CLK and eq low) and with the CLK NMOS on
vf f 0 0
vmu025 cu025 f 0
xcua025 xc025 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcub025 cu025 vgnd xc025 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcbn025 bu025 cu025 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcbp025 bu025 cu025 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xckn025 cu025 bu025 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
xckp025 cu025 bu025 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
vmd025 cd025 f 0
xcda025 cd025 vpwr vgnd vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xcdbn025 bd025 cd025 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcdbp025 bd025 cd025 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcdkn025 cd025 bd025 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
xcdkp025 cd025 bd025 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
vmu100 cu100 f 0
xcua100 xc100 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcub100 cu100 vgnd xc100 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcbn100 bu100 cu100 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcbp100 bu100 cu100 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xckn100 cu100 bu100 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
xckp100 cu100 bu100 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
vmd100 cd100 f 0
xcda100 cd100 vpwr vgnd vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xcdbn100 bd100 cd100 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcdbp100 bd100 cd100 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcdkn100 cd100 bd100 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
xcdkp100 cd100 bd100 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
vmu150 cu150 f 0
xcua150 xc150 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcub150 cu150 vgnd xc150 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcbn150 bu150 cu150 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcbp150 bu150 cu150 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xckn150 cu150 bu150 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=1.5
xckp150 cu150 bu150 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5
vmd150 cd150 f 0
xcda150 cd150 vpwr vgnd vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xcdbn150 bd150 cd150 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcdbp150 bd150 cd150 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcdkn150 cd150 bd150 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=1.5
xcdkp150 cd150 bd150 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5
vmu200 cu200 f 0
xcua200 xc200 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcub200 cu200 vgnd xc200 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcbn200 bu200 cu200 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcbp200 bu200 cu200 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xckn200 cu200 bu200 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=2.0
xckp200 cu200 bu200 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2.0
vmd200 cd200 f 0
xcda200 cd200 vpwr vgnd vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xcdbn200 bd200 cd200 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcdbp200 bd200 cd200 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcdkn200 cd200 bd200 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=2.0
xcdkp200 cd200 bd200 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2.0
vmu250 cu250 f 0
xcua250 xc250 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcub250 cu250 vgnd xc250 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcbn250 bu250 cu250 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcbp250 bu250 cu250 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xckn250 cu250 bu250 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=2.5
xckp250 cu250 bu250 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2.5
vmd250 cd250 f 0
xcda250 cd250 vpwr vgnd vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xcdbn250 bd250 cd250 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcdbp250 bd250 cd250 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcdkn250 cd250 bd250 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=2.5
xcdkp250 cd250 bd250 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2.5
vmu300 cu300 f 0
xcua300 xc300 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcub300 cu300 vgnd xc300 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcbn300 bu300 cu300 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcbp300 bu300 cu300 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xckn300 cu300 bu300 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=3.0
xckp300 cu300 bu300 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3.0
vmd300 cd300 f 0
xcda300 cd300 vpwr vgnd vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xcdbn300 bd300 cd300 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcdbp300 bd300 cd300 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcdkn300 cd300 bd300 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=3.0
xcdkp300 cd300 bd300 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3.0
vmu400 cu400 f 0
xcua400 xc400 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcub400 cu400 vgnd xc400 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcbn400 bu400 cu400 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcbp400 bu400 cu400 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xckn400 cu400 bu400 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
xckp400 cu400 bu400 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4.0
vmd400 cd400 f 0
xcda400 cd400 vpwr vgnd vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xcdbn400 bd400 cd400 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcdbp400 bd400 cd400 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcdkn400 cd400 bd400 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
xcdkp400 cd400 bd400 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4.0

.save v(clkf) v(df) v(clks) v(ds) v(trip) v(xf025.ckg) v(qf025) v(xs025.ckg) v(qs025) v(xp0025.ckg)
+ v(qp0025) v(xp1025.ckg) v(qp1025) v(up025) v(dn025) i(vmu025) i(vmd025) v(xf100.ckg) v(qf100)
+ v(xs100.ckg) v(qs100) v(xp0100.ckg) v(qp0100) v(xp1100.ckg) v(qp1100) v(up100) v(dn100) i(vmu100)
+ i(vmd100) v(xf150.ckg) v(qf150) v(xs150.ckg) v(qs150) v(xp0150.ckg) v(qp0150) v(xp1150.ckg)
+ v(qp1150) v(up150) v(dn150) i(vmu150) i(vmd150) v(xf200.ckg) v(qf200) v(xs200.ckg) v(qs200)
+ v(xp0200.ckg) v(qp0200) v(xp1200.ckg) v(qp1200) v(up200) v(dn200) i(vmu200) i(vmd200) v(xf250.ckg)
+ v(qf250) v(xs250.ckg) v(qs250) v(xp0250.ckg) v(qp0250) v(xp1250.ckg) v(qp1250) v(up250) v(dn250)
+ i(vmu250) i(vmd250) v(xf300.ckg) v(qf300) v(xs300.ckg) v(qs300) v(xp0300.ckg) v(qp0300)
+ v(xp1300.ckg) v(qp1300) v(up300) v(dn300) i(vmu300) i(vmd300) v(xf400.ckg) v(qf400) v(xs400.ckg)
+ v(qs400) v(xp0400.ckg) v(qp0400) v(xp1400.ckg) v(qp1400) v(up400) v(dn400) i(vmu400) i(vmd400)

.control
set num_threads=1
dc vf 0 1.6 5m
meas dc iu025 min i(vmu025) from=0 to=1.44
meas dc id025 max i(vmd025) from=0.16 to=1.6
let iu025 = iu025*1e6
let id025 = -id025*1e6
echo "loop_pullup_min_ua_l025 = $&iu025"
echo "loop_pulldown_min_ua_l025 = $&id025"
meas dc iu100 min i(vmu100) from=0 to=1.44
meas dc id100 max i(vmd100) from=0.16 to=1.6
let iu100 = iu100*1e6
let id100 = -id100*1e6
echo "loop_pullup_min_ua_l100 = $&iu100"
echo "loop_pulldown_min_ua_l100 = $&id100"
meas dc iu150 min i(vmu150) from=0 to=1.44
meas dc id150 max i(vmd150) from=0.16 to=1.6
let iu150 = iu150*1e6
let id150 = -id150*1e6
echo "loop_pullup_min_ua_l150 = $&iu150"
echo "loop_pulldown_min_ua_l150 = $&id150"
meas dc iu200 min i(vmu200) from=0 to=1.44
meas dc id200 max i(vmd200) from=0.16 to=1.6
let iu200 = iu200*1e6
let id200 = -id200*1e6
echo "loop_pullup_min_ua_l200 = $&iu200"
echo "loop_pulldown_min_ua_l200 = $&id200"
meas dc iu250 min i(vmu250) from=0 to=1.44
meas dc id250 max i(vmd250) from=0.16 to=1.6
let iu250 = iu250*1e6
let id250 = -id250*1e6
echo "loop_pullup_min_ua_l250 = $&iu250"
echo "loop_pulldown_min_ua_l250 = $&id250"
meas dc iu300 min i(vmu300) from=0 to=1.44
meas dc id300 max i(vmd300) from=0.16 to=1.6
let iu300 = iu300*1e6
let id300 = -id300*1e6
echo "loop_pullup_min_ua_l300 = $&iu300"
echo "loop_pulldown_min_ua_l300 = $&id300"
meas dc iu400 min i(vmu400) from=0 to=1.44
meas dc id400 max i(vmd400) from=0.16 to=1.6
let iu400 = iu400*1e6
let id400 = -id400*1e6
echo "loop_pullup_min_ua_l400 = $&iu400"
echo "loop_pulldown_min_ua_l400 = $&id400"

tran 10p 2050n 0 50p

let vdd = 1.6
let vtrip = v(trip)[0]
echo "ckgb_trip_v = $&vtrip"

* keeper L = 0.25
let vup = v(up025)[0]
let vdn = v(dn025)[0]
echo "ratio_up_v_l025 = $&vup"
echo "ratio_dn_v_l025 = $&vdn"

let tr = -1
meas tran tr trig v(clkf) val=0.8 td=14n fall=1 targ v(xf025.ckg) val=1.44 td=14n rise=1
let trf = tr*1e12
echo "rise_fast_ps_l025 = $&trf"
let tf = -1
if tr gt 0
  meas tran tf trig v(clkf) val=0.8 td=19n rise=1 targ v(xf025.ckg) val=0.16 td=19n fall=1
end
let tff = tf*1e12
echo "fall_fast_ps_l025 = $&tff"
let tr = -1
meas tran tr trig v(clks) val=0.8 td=19n fall=1 targ v(xs025.ckg) val=1.44 td=19n rise=1
let trs = tr*1e12
echo "rise_slow_ps_l025 = $&trs"
let tf = -1
if tr gt 0
  meas tran tf trig v(clks) val=0.8 td=26n rise=1 targ v(xs025.ckg) val=0.16 td=26n fall=1
end
let tfs = tf*1e12
echo "fall_slow_ps_l025 = $&tfs"
let tr = -1
meas tran tr trig v(df) val=0.8 td=1029n fall=1 targ v(xf025.ckg) val=1.44 td=1029n rise=1
let trd = tr*1e12
echo "rise_from_d_ps_l025 = $&trd"

meas tran hlo max v(xf025.ckg) from=26n to=1025n
meas tran hlo_min min v(xf025.ckg) from=26n to=1025n
meas tran hhi min v(xf025.ckg) from=1045n to=2039n
meas tran slo find v(xf025.ckg) at=1025n
meas tran shi find v(xf025.ckg) at=2039n
let hlo_mv = hlo*1e3
let hlo_min_mv = hlo_min*1e3
let hhi_mv = (vdd - hhi)*1e3
let slo_mv = slo*1e3
let shi_mv = (vdd - shi)*1e3
echo "held_low_max_mv_l025 = $&hlo_mv"
echo "held_low_min_mv_l025 = $&hlo_min_mv"
echo "held_high_drop_mv_l025 = $&hhi_mv"
echo "static_low_mv_l025 = $&slo_mv"
echo "static_high_drop_mv_l025 = $&shi_mv"

meas tran qa find v(qf025) at=9.5n
meas tran qb find v(qf025) at=24n
meas tran qc find v(qf025) at=1024n
meas tran qd find v(qf025) at=2045n
meas tran qe find v(qs025) at=34n
let bad = (qa gt vdd/2) + (qb lt vdd/2) + (qc lt vdd/2) + (qd lt vdd/2) + (qe lt vdd/2)
echo "q_mismatch_l025 = $&bad"

let p0 = v(xp0025.ckg)[0]
let p1 = v(xp1025.ckg)[0]
meas tran p0max max v(xp0025.ckg) from=0 to=1000n
meas tran p0min min v(xp0025.ckg) from=0 to=1000n
meas tran p1max max v(xp1025.ckg) from=0 to=1000n
meas tran p1min min v(xp1025.ckg) from=0 to=1000n
let q0 = v(qp0025)[0]
let q1 = v(qp1025)[0]
let s0 = 0
let s1 = 0
let dev0 = abs(v(xp0025.ckg) - vdd/2)
let dev1 = abs(v(xp1025.ckg) - vdd/2)
if dev0[0] lt 0.4*vdd
  meas tran s0 when dev0=0.64 rise=1
end
if dev1[0] lt 0.4*vdd
  meas tran s1 when dev1=0.64 rise=1
end
let s0 = s0*1e9
let s1 = s1*1e9
echo "powerup_d0_ckg_op_v_l025 = $&p0"
echo "powerup_d0_ckg_min_v_l025 = $&p0min"
echo "powerup_d0_ckg_max_v_l025 = $&p0max"
echo "powerup_d0_q_v_l025 = $&q0"
echo "powerup_d0_settle_ns_l025 = $&s0"
echo "powerup_d1_ckg_op_v_l025 = $&p1"
echo "powerup_d1_ckg_min_v_l025 = $&p1min"
echo "powerup_d1_ckg_max_v_l025 = $&p1max"
echo "powerup_d1_q_v_l025 = $&q1"
echo "powerup_d1_settle_ns_l025 = $&s1"

* keeper L = 1.0
let vup = v(up100)[0]
let vdn = v(dn100)[0]
echo "ratio_up_v_l100 = $&vup"
echo "ratio_dn_v_l100 = $&vdn"

let tr = -1
meas tran tr trig v(clkf) val=0.8 td=14n fall=1 targ v(xf100.ckg) val=1.44 td=14n rise=1
let trf = tr*1e12
echo "rise_fast_ps_l100 = $&trf"
let tf = -1
if tr gt 0
  meas tran tf trig v(clkf) val=0.8 td=19n rise=1 targ v(xf100.ckg) val=0.16 td=19n fall=1
end
let tff = tf*1e12
echo "fall_fast_ps_l100 = $&tff"
let tr = -1
meas tran tr trig v(clks) val=0.8 td=19n fall=1 targ v(xs100.ckg) val=1.44 td=19n rise=1
let trs = tr*1e12
echo "rise_slow_ps_l100 = $&trs"
let tf = -1
if tr gt 0
  meas tran tf trig v(clks) val=0.8 td=26n rise=1 targ v(xs100.ckg) val=0.16 td=26n fall=1
end
let tfs = tf*1e12
echo "fall_slow_ps_l100 = $&tfs"
let tr = -1
meas tran tr trig v(df) val=0.8 td=1029n fall=1 targ v(xf100.ckg) val=1.44 td=1029n rise=1
let trd = tr*1e12
echo "rise_from_d_ps_l100 = $&trd"

meas tran hlo max v(xf100.ckg) from=26n to=1025n
meas tran hlo_min min v(xf100.ckg) from=26n to=1025n
meas tran hhi min v(xf100.ckg) from=1045n to=2039n
meas tran slo find v(xf100.ckg) at=1025n
meas tran shi find v(xf100.ckg) at=2039n
let hlo_mv = hlo*1e3
let hlo_min_mv = hlo_min*1e3
let hhi_mv = (vdd - hhi)*1e3
let slo_mv = slo*1e3
let shi_mv = (vdd - shi)*1e3
echo "held_low_max_mv_l100 = $&hlo_mv"
echo "held_low_min_mv_l100 = $&hlo_min_mv"
echo "held_high_drop_mv_l100 = $&hhi_mv"
echo "static_low_mv_l100 = $&slo_mv"
echo "static_high_drop_mv_l100 = $&shi_mv"

meas tran qa find v(qf100) at=9.5n
meas tran qb find v(qf100) at=24n
meas tran qc find v(qf100) at=1024n
meas tran qd find v(qf100) at=2045n
meas tran qe find v(qs100) at=34n
let bad = (qa gt vdd/2) + (qb lt vdd/2) + (qc lt vdd/2) + (qd lt vdd/2) + (qe lt vdd/2)
echo "q_mismatch_l100 = $&bad"

let p0 = v(xp0100.ckg)[0]
let p1 = v(xp1100.ckg)[0]
meas tran p0max max v(xp0100.ckg) from=0 to=1000n
meas tran p0min min v(xp0100.ckg) from=0 to=1000n
meas tran p1max max v(xp1100.ckg) from=0 to=1000n
meas tran p1min min v(xp1100.ckg) from=0 to=1000n
let q0 = v(qp0100)[0]
let q1 = v(qp1100)[0]
let s0 = 0
let s1 = 0
let dev0 = abs(v(xp0100.ckg) - vdd/2)
let dev1 = abs(v(xp1100.ckg) - vdd/2)
if dev0[0] lt 0.4*vdd
  meas tran s0 when dev0=0.64 rise=1
end
if dev1[0] lt 0.4*vdd
  meas tran s1 when dev1=0.64 rise=1
end
let s0 = s0*1e9
let s1 = s1*1e9
echo "powerup_d0_ckg_op_v_l100 = $&p0"
echo "powerup_d0_ckg_min_v_l100 = $&p0min"
echo "powerup_d0_ckg_max_v_l100 = $&p0max"
echo "powerup_d0_q_v_l100 = $&q0"
echo "powerup_d0_settle_ns_l100 = $&s0"
echo "powerup_d1_ckg_op_v_l100 = $&p1"
echo "powerup_d1_ckg_min_v_l100 = $&p1min"
echo "powerup_d1_ckg_max_v_l100 = $&p1max"
echo "powerup_d1_q_v_l100 = $&q1"
echo "powerup_d1_settle_ns_l100 = $&s1"

* keeper L = 1.5
let vup = v(up150)[0]
let vdn = v(dn150)[0]
echo "ratio_up_v_l150 = $&vup"
echo "ratio_dn_v_l150 = $&vdn"

let tr = -1
meas tran tr trig v(clkf) val=0.8 td=14n fall=1 targ v(xf150.ckg) val=1.44 td=14n rise=1
let trf = tr*1e12
echo "rise_fast_ps_l150 = $&trf"
let tf = -1
if tr gt 0
  meas tran tf trig v(clkf) val=0.8 td=19n rise=1 targ v(xf150.ckg) val=0.16 td=19n fall=1
end
let tff = tf*1e12
echo "fall_fast_ps_l150 = $&tff"
let tr = -1
meas tran tr trig v(clks) val=0.8 td=19n fall=1 targ v(xs150.ckg) val=1.44 td=19n rise=1
let trs = tr*1e12
echo "rise_slow_ps_l150 = $&trs"
let tf = -1
if tr gt 0
  meas tran tf trig v(clks) val=0.8 td=26n rise=1 targ v(xs150.ckg) val=0.16 td=26n fall=1
end
let tfs = tf*1e12
echo "fall_slow_ps_l150 = $&tfs"
let tr = -1
meas tran tr trig v(df) val=0.8 td=1029n fall=1 targ v(xf150.ckg) val=1.44 td=1029n rise=1
let trd = tr*1e12
echo "rise_from_d_ps_l150 = $&trd"

meas tran hlo max v(xf150.ckg) from=26n to=1025n
meas tran hlo_min min v(xf150.ckg) from=26n to=1025n
meas tran hhi min v(xf150.ckg) from=1045n to=2039n
meas tran slo find v(xf150.ckg) at=1025n
meas tran shi find v(xf150.ckg) at=2039n
let hlo_mv = hlo*1e3
let hlo_min_mv = hlo_min*1e3
let hhi_mv = (vdd - hhi)*1e3
let slo_mv = slo*1e3
let shi_mv = (vdd - shi)*1e3
echo "held_low_max_mv_l150 = $&hlo_mv"
echo "held_low_min_mv_l150 = $&hlo_min_mv"
echo "held_high_drop_mv_l150 = $&hhi_mv"
echo "static_low_mv_l150 = $&slo_mv"
echo "static_high_drop_mv_l150 = $&shi_mv"

meas tran qa find v(qf150) at=9.5n
meas tran qb find v(qf150) at=24n
meas tran qc find v(qf150) at=1024n
meas tran qd find v(qf150) at=2045n
meas tran qe find v(qs150) at=34n
let bad = (qa gt vdd/2) + (qb lt vdd/2) + (qc lt vdd/2) + (qd lt vdd/2) + (qe lt vdd/2)
echo "q_mismatch_l150 = $&bad"

let p0 = v(xp0150.ckg)[0]
let p1 = v(xp1150.ckg)[0]
meas tran p0max max v(xp0150.ckg) from=0 to=1000n
meas tran p0min min v(xp0150.ckg) from=0 to=1000n
meas tran p1max max v(xp1150.ckg) from=0 to=1000n
meas tran p1min min v(xp1150.ckg) from=0 to=1000n
let q0 = v(qp0150)[0]
let q1 = v(qp1150)[0]
let s0 = 0
let s1 = 0
let dev0 = abs(v(xp0150.ckg) - vdd/2)
let dev1 = abs(v(xp1150.ckg) - vdd/2)
if dev0[0] lt 0.4*vdd
  meas tran s0 when dev0=0.64 rise=1
end
if dev1[0] lt 0.4*vdd
  meas tran s1 when dev1=0.64 rise=1
end
let s0 = s0*1e9
let s1 = s1*1e9
echo "powerup_d0_ckg_op_v_l150 = $&p0"
echo "powerup_d0_ckg_min_v_l150 = $&p0min"
echo "powerup_d0_ckg_max_v_l150 = $&p0max"
echo "powerup_d0_q_v_l150 = $&q0"
echo "powerup_d0_settle_ns_l150 = $&s0"
echo "powerup_d1_ckg_op_v_l150 = $&p1"
echo "powerup_d1_ckg_min_v_l150 = $&p1min"
echo "powerup_d1_ckg_max_v_l150 = $&p1max"
echo "powerup_d1_q_v_l150 = $&q1"
echo "powerup_d1_settle_ns_l150 = $&s1"

* keeper L = 2.0
let vup = v(up200)[0]
let vdn = v(dn200)[0]
echo "ratio_up_v_l200 = $&vup"
echo "ratio_dn_v_l200 = $&vdn"

let tr = -1
meas tran tr trig v(clkf) val=0.8 td=14n fall=1 targ v(xf200.ckg) val=1.44 td=14n rise=1
let trf = tr*1e12
echo "rise_fast_ps_l200 = $&trf"
let tf = -1
if tr gt 0
  meas tran tf trig v(clkf) val=0.8 td=19n rise=1 targ v(xf200.ckg) val=0.16 td=19n fall=1
end
let tff = tf*1e12
echo "fall_fast_ps_l200 = $&tff"
let tr = -1
meas tran tr trig v(clks) val=0.8 td=19n fall=1 targ v(xs200.ckg) val=1.44 td=19n rise=1
let trs = tr*1e12
echo "rise_slow_ps_l200 = $&trs"
let tf = -1
if tr gt 0
  meas tran tf trig v(clks) val=0.8 td=26n rise=1 targ v(xs200.ckg) val=0.16 td=26n fall=1
end
let tfs = tf*1e12
echo "fall_slow_ps_l200 = $&tfs"
let tr = -1
meas tran tr trig v(df) val=0.8 td=1029n fall=1 targ v(xf200.ckg) val=1.44 td=1029n rise=1
let trd = tr*1e12
echo "rise_from_d_ps_l200 = $&trd"

meas tran hlo max v(xf200.ckg) from=26n to=1025n
meas tran hlo_min min v(xf200.ckg) from=26n to=1025n
meas tran hhi min v(xf200.ckg) from=1045n to=2039n
meas tran slo find v(xf200.ckg) at=1025n
meas tran shi find v(xf200.ckg) at=2039n
let hlo_mv = hlo*1e3
let hlo_min_mv = hlo_min*1e3
let hhi_mv = (vdd - hhi)*1e3
let slo_mv = slo*1e3
let shi_mv = (vdd - shi)*1e3
echo "held_low_max_mv_l200 = $&hlo_mv"
echo "held_low_min_mv_l200 = $&hlo_min_mv"
echo "held_high_drop_mv_l200 = $&hhi_mv"
echo "static_low_mv_l200 = $&slo_mv"
echo "static_high_drop_mv_l200 = $&shi_mv"

meas tran qa find v(qf200) at=9.5n
meas tran qb find v(qf200) at=24n
meas tran qc find v(qf200) at=1024n
meas tran qd find v(qf200) at=2045n
meas tran qe find v(qs200) at=34n
let bad = (qa gt vdd/2) + (qb lt vdd/2) + (qc lt vdd/2) + (qd lt vdd/2) + (qe lt vdd/2)
echo "q_mismatch_l200 = $&bad"

let p0 = v(xp0200.ckg)[0]
let p1 = v(xp1200.ckg)[0]
meas tran p0max max v(xp0200.ckg) from=0 to=1000n
meas tran p0min min v(xp0200.ckg) from=0 to=1000n
meas tran p1max max v(xp1200.ckg) from=0 to=1000n
meas tran p1min min v(xp1200.ckg) from=0 to=1000n
let q0 = v(qp0200)[0]
let q1 = v(qp1200)[0]
let s0 = 0
let s1 = 0
let dev0 = abs(v(xp0200.ckg) - vdd/2)
let dev1 = abs(v(xp1200.ckg) - vdd/2)
if dev0[0] lt 0.4*vdd
  meas tran s0 when dev0=0.64 rise=1
end
if dev1[0] lt 0.4*vdd
  meas tran s1 when dev1=0.64 rise=1
end
let s0 = s0*1e9
let s1 = s1*1e9
echo "powerup_d0_ckg_op_v_l200 = $&p0"
echo "powerup_d0_ckg_min_v_l200 = $&p0min"
echo "powerup_d0_ckg_max_v_l200 = $&p0max"
echo "powerup_d0_q_v_l200 = $&q0"
echo "powerup_d0_settle_ns_l200 = $&s0"
echo "powerup_d1_ckg_op_v_l200 = $&p1"
echo "powerup_d1_ckg_min_v_l200 = $&p1min"
echo "powerup_d1_ckg_max_v_l200 = $&p1max"
echo "powerup_d1_q_v_l200 = $&q1"
echo "powerup_d1_settle_ns_l200 = $&s1"

* keeper L = 2.5
let vup = v(up250)[0]
let vdn = v(dn250)[0]
echo "ratio_up_v_l250 = $&vup"
echo "ratio_dn_v_l250 = $&vdn"

let tr = -1
meas tran tr trig v(clkf) val=0.8 td=14n fall=1 targ v(xf250.ckg) val=1.44 td=14n rise=1
let trf = tr*1e12
echo "rise_fast_ps_l250 = $&trf"
let tf = -1
if tr gt 0
  meas tran tf trig v(clkf) val=0.8 td=19n rise=1 targ v(xf250.ckg) val=0.16 td=19n fall=1
end
let tff = tf*1e12
echo "fall_fast_ps_l250 = $&tff"
let tr = -1
meas tran tr trig v(clks) val=0.8 td=19n fall=1 targ v(xs250.ckg) val=1.44 td=19n rise=1
let trs = tr*1e12
echo "rise_slow_ps_l250 = $&trs"
let tf = -1
if tr gt 0
  meas tran tf trig v(clks) val=0.8 td=26n rise=1 targ v(xs250.ckg) val=0.16 td=26n fall=1
end
let tfs = tf*1e12
echo "fall_slow_ps_l250 = $&tfs"
let tr = -1
meas tran tr trig v(df) val=0.8 td=1029n fall=1 targ v(xf250.ckg) val=1.44 td=1029n rise=1
let trd = tr*1e12
echo "rise_from_d_ps_l250 = $&trd"

meas tran hlo max v(xf250.ckg) from=26n to=1025n
meas tran hlo_min min v(xf250.ckg) from=26n to=1025n
meas tran hhi min v(xf250.ckg) from=1045n to=2039n
meas tran slo find v(xf250.ckg) at=1025n
meas tran shi find v(xf250.ckg) at=2039n
let hlo_mv = hlo*1e3
let hlo_min_mv = hlo_min*1e3
let hhi_mv = (vdd - hhi)*1e3
let slo_mv = slo*1e3
let shi_mv = (vdd - shi)*1e3
echo "held_low_max_mv_l250 = $&hlo_mv"
echo "held_low_min_mv_l250 = $&hlo_min_mv"
echo "held_high_drop_mv_l250 = $&hhi_mv"
echo "static_low_mv_l250 = $&slo_mv"
echo "static_high_drop_mv_l250 = $&shi_mv"

meas tran qa find v(qf250) at=9.5n
meas tran qb find v(qf250) at=24n
meas tran qc find v(qf250) at=1024n
meas tran qd find v(qf250) at=2045n
meas tran qe find v(qs250) at=34n
let bad = (qa gt vdd/2) + (qb lt vdd/2) + (qc lt vdd/2) + (qd lt vdd/2) + (qe lt vdd/2)
echo "q_mismatch_l250 = $&bad"

let p0 = v(xp0250.ckg)[0]
let p1 = v(xp1250.ckg)[0]
meas tran p0max max v(xp0250.ckg) from=0 to=1000n
meas tran p0min min v(xp0250.ckg) from=0 to=1000n
meas tran p1max max v(xp1250.ckg) from=0 to=1000n
meas tran p1min min v(xp1250.ckg) from=0 to=1000n
let q0 = v(qp0250)[0]
let q1 = v(qp1250)[0]
let s0 = 0
let s1 = 0
let dev0 = abs(v(xp0250.ckg) - vdd/2)
let dev1 = abs(v(xp1250.ckg) - vdd/2)
if dev0[0] lt 0.4*vdd
  meas tran s0 when dev0=0.64 rise=1
end
if dev1[0] lt 0.4*vdd
  meas tran s1 when dev1=0.64 rise=1
end
let s0 = s0*1e9
let s1 = s1*1e9
echo "powerup_d0_ckg_op_v_l250 = $&p0"
echo "powerup_d0_ckg_min_v_l250 = $&p0min"
echo "powerup_d0_ckg_max_v_l250 = $&p0max"
echo "powerup_d0_q_v_l250 = $&q0"
echo "powerup_d0_settle_ns_l250 = $&s0"
echo "powerup_d1_ckg_op_v_l250 = $&p1"
echo "powerup_d1_ckg_min_v_l250 = $&p1min"
echo "powerup_d1_ckg_max_v_l250 = $&p1max"
echo "powerup_d1_q_v_l250 = $&q1"
echo "powerup_d1_settle_ns_l250 = $&s1"

* keeper L = 3.0
let vup = v(up300)[0]
let vdn = v(dn300)[0]
echo "ratio_up_v_l300 = $&vup"
echo "ratio_dn_v_l300 = $&vdn"

let tr = -1
meas tran tr trig v(clkf) val=0.8 td=14n fall=1 targ v(xf300.ckg) val=1.44 td=14n rise=1
let trf = tr*1e12
echo "rise_fast_ps_l300 = $&trf"
let tf = -1
if tr gt 0
  meas tran tf trig v(clkf) val=0.8 td=19n rise=1 targ v(xf300.ckg) val=0.16 td=19n fall=1
end
let tff = tf*1e12
echo "fall_fast_ps_l300 = $&tff"
let tr = -1
meas tran tr trig v(clks) val=0.8 td=19n fall=1 targ v(xs300.ckg) val=1.44 td=19n rise=1
let trs = tr*1e12
echo "rise_slow_ps_l300 = $&trs"
let tf = -1
if tr gt 0
  meas tran tf trig v(clks) val=0.8 td=26n rise=1 targ v(xs300.ckg) val=0.16 td=26n fall=1
end
let tfs = tf*1e12
echo "fall_slow_ps_l300 = $&tfs"
let tr = -1
meas tran tr trig v(df) val=0.8 td=1029n fall=1 targ v(xf300.ckg) val=1.44 td=1029n rise=1
let trd = tr*1e12
echo "rise_from_d_ps_l300 = $&trd"

meas tran hlo max v(xf300.ckg) from=26n to=1025n
meas tran hlo_min min v(xf300.ckg) from=26n to=1025n
meas tran hhi min v(xf300.ckg) from=1045n to=2039n
meas tran slo find v(xf300.ckg) at=1025n
meas tran shi find v(xf300.ckg) at=2039n
let hlo_mv = hlo*1e3
let hlo_min_mv = hlo_min*1e3
let hhi_mv = (vdd - hhi)*1e3
let slo_mv = slo*1e3
let shi_mv = (vdd - shi)*1e3
echo "held_low_max_mv_l300 = $&hlo_mv"
echo "held_low_min_mv_l300 = $&hlo_min_mv"
echo "held_high_drop_mv_l300 = $&hhi_mv"
echo "static_low_mv_l300 = $&slo_mv"
echo "static_high_drop_mv_l300 = $&shi_mv"

meas tran qa find v(qf300) at=9.5n
meas tran qb find v(qf300) at=24n
meas tran qc find v(qf300) at=1024n
meas tran qd find v(qf300) at=2045n
meas tran qe find v(qs300) at=34n
let bad = (qa gt vdd/2) + (qb lt vdd/2) + (qc lt vdd/2) + (qd lt vdd/2) + (qe lt vdd/2)
echo "q_mismatch_l300 = $&bad"

let p0 = v(xp0300.ckg)[0]
let p1 = v(xp1300.ckg)[0]
meas tran p0max max v(xp0300.ckg) from=0 to=1000n
meas tran p0min min v(xp0300.ckg) from=0 to=1000n
meas tran p1max max v(xp1300.ckg) from=0 to=1000n
meas tran p1min min v(xp1300.ckg) from=0 to=1000n
let q0 = v(qp0300)[0]
let q1 = v(qp1300)[0]
let s0 = 0
let s1 = 0
let dev0 = abs(v(xp0300.ckg) - vdd/2)
let dev1 = abs(v(xp1300.ckg) - vdd/2)
if dev0[0] lt 0.4*vdd
  meas tran s0 when dev0=0.64 rise=1
end
if dev1[0] lt 0.4*vdd
  meas tran s1 when dev1=0.64 rise=1
end
let s0 = s0*1e9
let s1 = s1*1e9
echo "powerup_d0_ckg_op_v_l300 = $&p0"
echo "powerup_d0_ckg_min_v_l300 = $&p0min"
echo "powerup_d0_ckg_max_v_l300 = $&p0max"
echo "powerup_d0_q_v_l300 = $&q0"
echo "powerup_d0_settle_ns_l300 = $&s0"
echo "powerup_d1_ckg_op_v_l300 = $&p1"
echo "powerup_d1_ckg_min_v_l300 = $&p1min"
echo "powerup_d1_ckg_max_v_l300 = $&p1max"
echo "powerup_d1_q_v_l300 = $&q1"
echo "powerup_d1_settle_ns_l300 = $&s1"

* keeper L = 4.0
let vup = v(up400)[0]
let vdn = v(dn400)[0]
echo "ratio_up_v_l400 = $&vup"
echo "ratio_dn_v_l400 = $&vdn"

let tr = -1
meas tran tr trig v(clkf) val=0.8 td=14n fall=1 targ v(xf400.ckg) val=1.44 td=14n rise=1
let trf = tr*1e12
echo "rise_fast_ps_l400 = $&trf"
let tf = -1
if tr gt 0
  meas tran tf trig v(clkf) val=0.8 td=19n rise=1 targ v(xf400.ckg) val=0.16 td=19n fall=1
end
let tff = tf*1e12
echo "fall_fast_ps_l400 = $&tff"
let tr = -1
meas tran tr trig v(clks) val=0.8 td=19n fall=1 targ v(xs400.ckg) val=1.44 td=19n rise=1
let trs = tr*1e12
echo "rise_slow_ps_l400 = $&trs"
let tf = -1
if tr gt 0
  meas tran tf trig v(clks) val=0.8 td=26n rise=1 targ v(xs400.ckg) val=0.16 td=26n fall=1
end
let tfs = tf*1e12
echo "fall_slow_ps_l400 = $&tfs"
let tr = -1
meas tran tr trig v(df) val=0.8 td=1029n fall=1 targ v(xf400.ckg) val=1.44 td=1029n rise=1
let trd = tr*1e12
echo "rise_from_d_ps_l400 = $&trd"

meas tran hlo max v(xf400.ckg) from=26n to=1025n
meas tran hlo_min min v(xf400.ckg) from=26n to=1025n
meas tran hhi min v(xf400.ckg) from=1045n to=2039n
meas tran slo find v(xf400.ckg) at=1025n
meas tran shi find v(xf400.ckg) at=2039n
let hlo_mv = hlo*1e3
let hlo_min_mv = hlo_min*1e3
let hhi_mv = (vdd - hhi)*1e3
let slo_mv = slo*1e3
let shi_mv = (vdd - shi)*1e3
echo "held_low_max_mv_l400 = $&hlo_mv"
echo "held_low_min_mv_l400 = $&hlo_min_mv"
echo "held_high_drop_mv_l400 = $&hhi_mv"
echo "static_low_mv_l400 = $&slo_mv"
echo "static_high_drop_mv_l400 = $&shi_mv"

meas tran qa find v(qf400) at=9.5n
meas tran qb find v(qf400) at=24n
meas tran qc find v(qf400) at=1024n
meas tran qd find v(qf400) at=2045n
meas tran qe find v(qs400) at=34n
let bad = (qa gt vdd/2) + (qb lt vdd/2) + (qc lt vdd/2) + (qd lt vdd/2) + (qe lt vdd/2)
echo "q_mismatch_l400 = $&bad"

let p0 = v(xp0400.ckg)[0]
let p1 = v(xp1400.ckg)[0]
meas tran p0max max v(xp0400.ckg) from=0 to=1000n
meas tran p0min min v(xp0400.ckg) from=0 to=1000n
meas tran p1max max v(xp1400.ckg) from=0 to=1000n
meas tran p1min min v(xp1400.ckg) from=0 to=1000n
let q0 = v(qp0400)[0]
let q1 = v(qp1400)[0]
let s0 = 0
let s1 = 0
let dev0 = abs(v(xp0400.ckg) - vdd/2)
let dev1 = abs(v(xp1400.ckg) - vdd/2)
if dev0[0] lt 0.4*vdd
  meas tran s0 when dev0=0.64 rise=1
end
if dev1[0] lt 0.4*vdd
  meas tran s1 when dev1=0.64 rise=1
end
let s0 = s0*1e9
let s1 = s1*1e9
echo "powerup_d0_ckg_op_v_l400 = $&p0"
echo "powerup_d0_ckg_min_v_l400 = $&p0min"
echo "powerup_d0_ckg_max_v_l400 = $&p0max"
echo "powerup_d0_q_v_l400 = $&q0"
echo "powerup_d0_settle_ns_l400 = $&s0"
echo "powerup_d1_ckg_op_v_l400 = $&p1"
echo "powerup_d1_ckg_min_v_l400 = $&p1min"
echo "powerup_d1_ckg_max_v_l400 = $&p1max"
echo "powerup_d1_q_v_l400 = $&q1"
echo "powerup_d1_settle_ns_l400 = $&s1"
.endc
.end

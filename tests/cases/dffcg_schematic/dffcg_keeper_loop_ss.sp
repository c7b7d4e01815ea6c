bcr_dffcg_1 keeper against the gate networks over temperature, closed loop, ss 1.6 V
* corners: ss_100C_1v60

vpwr vpwr 0 1.6
vgnd vgnd 0 0

* ckg forced by vf, keeper driven by its own ckgb inverter, net current into ckg
* with the pull-up on (CLK and eq low) and with the CLK NMOS on
vf f 0 0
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
vmu600 cu600 f 0
xcua600 xc600 vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcub600 cu600 vgnd xc600 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcbn600 bu600 cu600 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcbp600 bu600 cu600 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xckn600 cu600 bu600 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=6.0
xckp600 cu600 bu600 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=6.0
vmd600 cd600 f 0
xcda600 cd600 vpwr vgnd vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xcdbn600 bd600 cd600 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcdbp600 bd600 cd600 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xcdkn600 cd600 bd600 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=6.0
xcdkp600 cd600 bd600 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=6.0

.control
set num_threads=1

option temp=100
dc vf 0 1.6 5m
meas dc iu min i(vmu200) from=0 to=1.44
meas dc id max i(vmd200) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l200_t100 = $&iu"
echo "loop_pulldown_min_ua_l200_t100 = $&id"
meas dc iu min i(vmu250) from=0 to=1.44
meas dc id max i(vmd250) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l250_t100 = $&iu"
echo "loop_pulldown_min_ua_l250_t100 = $&id"
meas dc iu min i(vmu300) from=0 to=1.44
meas dc id max i(vmd300) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l300_t100 = $&iu"
echo "loop_pulldown_min_ua_l300_t100 = $&id"
meas dc iu min i(vmu400) from=0 to=1.44
meas dc id max i(vmd400) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l400_t100 = $&iu"
echo "loop_pulldown_min_ua_l400_t100 = $&id"
meas dc iu min i(vmu600) from=0 to=1.44
meas dc id max i(vmd600) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l600_t100 = $&iu"
echo "loop_pulldown_min_ua_l600_t100 = $&id"

option temp=25
dc vf 0 1.6 5m
meas dc iu min i(vmu200) from=0 to=1.44
meas dc id max i(vmd200) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l200_t25 = $&iu"
echo "loop_pulldown_min_ua_l200_t25 = $&id"
meas dc iu min i(vmu250) from=0 to=1.44
meas dc id max i(vmd250) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l250_t25 = $&iu"
echo "loop_pulldown_min_ua_l250_t25 = $&id"
meas dc iu min i(vmu300) from=0 to=1.44
meas dc id max i(vmd300) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l300_t25 = $&iu"
echo "loop_pulldown_min_ua_l300_t25 = $&id"
meas dc iu min i(vmu400) from=0 to=1.44
meas dc id max i(vmd400) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l400_t25 = $&iu"
echo "loop_pulldown_min_ua_l400_t25 = $&id"
meas dc iu min i(vmu600) from=0 to=1.44
meas dc id max i(vmd600) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l600_t25 = $&iu"
echo "loop_pulldown_min_ua_l600_t25 = $&id"

option temp=0
dc vf 0 1.6 5m
meas dc iu min i(vmu200) from=0 to=1.44
meas dc id max i(vmd200) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l200_t0 = $&iu"
echo "loop_pulldown_min_ua_l200_t0 = $&id"
meas dc iu min i(vmu250) from=0 to=1.44
meas dc id max i(vmd250) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l250_t0 = $&iu"
echo "loop_pulldown_min_ua_l250_t0 = $&id"
meas dc iu min i(vmu300) from=0 to=1.44
meas dc id max i(vmd300) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l300_t0 = $&iu"
echo "loop_pulldown_min_ua_l300_t0 = $&id"
meas dc iu min i(vmu400) from=0 to=1.44
meas dc id max i(vmd400) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l400_t0 = $&iu"
echo "loop_pulldown_min_ua_l400_t0 = $&id"
meas dc iu min i(vmu600) from=0 to=1.44
meas dc id max i(vmd600) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l600_t0 = $&iu"
echo "loop_pulldown_min_ua_l600_t0 = $&id"

option temp=-40
dc vf 0 1.6 5m
meas dc iu min i(vmu200) from=0 to=1.44
meas dc id max i(vmd200) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l200_tm40 = $&iu"
echo "loop_pulldown_min_ua_l200_tm40 = $&id"
meas dc iu min i(vmu250) from=0 to=1.44
meas dc id max i(vmd250) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l250_tm40 = $&iu"
echo "loop_pulldown_min_ua_l250_tm40 = $&id"
meas dc iu min i(vmu300) from=0 to=1.44
meas dc id max i(vmd300) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l300_tm40 = $&iu"
echo "loop_pulldown_min_ua_l300_tm40 = $&id"
meas dc iu min i(vmu400) from=0 to=1.44
meas dc id max i(vmd400) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l400_tm40 = $&iu"
echo "loop_pulldown_min_ua_l400_tm40 = $&id"
meas dc iu min i(vmu600) from=0 to=1.44
meas dc id max i(vmd600) from=0.16 to=1.6
let iu = iu*1e6
let id = -id*1e6
echo "loop_pullup_min_ua_l600_tm40 = $&iu"
echo "loop_pulldown_min_ua_l600_tm40 = $&id"
.endc
.end

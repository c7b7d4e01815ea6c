bcr_mux2_1 extracted: capacitance of S from AC small-signal runs across the swing
* Each instance holds one state of A0 and A1. At each of 37 bias points of S from 0 to VDD, an
* AC run at 1 MHz gives C = -Im(I)/(2 pi f), and the mean of C over the swing (trapezoids) is the
* charge over swing that a slow transient would move.
.include build/extracted/bcr_mux2_1.spice
.csparam vdd={vdd}
.param bias=0

vpwr vpwr 0 {vdd}
vhigh high 0 {vdd}
vs00 s00 0 dc {bias} ac 1
vs01 s01 0 dc {bias} ac 1
vs10 s10 0 dc {bias} ac 1
vs11 s11 0 dc {bias} ac 1
x00 0 0 s00 0 0 vpwr vpwr x00 bcr_mux2_1
x01 0 high s01 0 0 vpwr vpwr x01 bcr_mux2_1
x10 high 0 s10 0 0 vpwr vpwr x10 bcr_mux2_1
x11 high high s11 0 0 vpwr vpwr x11 bcr_mux2_1
c00 x00 0 3.5f
c01 x01 0 3.5f
c10 x10 0 3.5f
c11 x11 0 3.5f

.control
let steps = 36
let sums = 0*unitvec(4)
let previous = 0*unitvec(4)
let index = 0
while index le steps
  let level = vdd*index/steps
  alterparam bias = $&level
  reset
  ac lin 1 1meg 1meg
  let now = 0*unitvec(4)
  let now[0] = -imag(i(vs00))/(2*pi*1e6)
  let now[1] = -imag(i(vs01))/(2*pi*1e6)
  let now[2] = -imag(i(vs10))/(2*pi*1e6)
  let now[3] = -imag(i(vs11))/(2*pi*1e6)
  if index gt 0
    let const.sums = const.sums + (now + const.previous)/2
  end
  let const.previous = now
  let index = index + 1
end
let mean = const.sums/steps
let c00 = mean[0]
let c01 = mean[1]
let c10 = mean[2]
let c11 = mean[3]
echo "bitcalm c00 = $&c00"
echo "bitcalm c01 = $&c01"
echo "bitcalm c10 = $&c10"
echo "bitcalm c11 = $&c11"
.endc
.end

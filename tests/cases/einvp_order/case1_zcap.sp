case 1: capacitance at Z of a disabled bcr_einvp_1, both stack orders, A low and high
* corners: tt_025C_1v80
.include tests/cases/einvp_order/einvp_orders.spice
.include build/extracted/bcr_einvp_1.spice

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vte te 0 0
va1 a1 0 {vdd}
va0 a0 0 0

* z pin swept by one source per cell
.param zs=0
xo0 a0 te vgnd vgnd vpwr vpwr zo0 einvp_old
xo1 a1 te vgnd vgnd vpwr vpwr zo1 einvp_old
xn0 a0 te vgnd vgnd vpwr vpwr zn0 einvp_new
xn1 a1 te vgnd vgnd vpwr vpwr zn1 einvp_new
xe0 a0 te vgnd vgnd vpwr vpwr ze0 bcr_einvp_1
xe1 a1 te vgnd vgnd vpwr vpwr ze1 bcr_einvp_1
vzo0 zo0 0 dc 0 ac 1 pwl(0 0 1n 0 2n {vdd} 4n {vdd} 5n 0)
vzo1 zo1 0 dc 0 ac 1 pwl(0 0 1n 0 2n {vdd} 4n {vdd} 5n 0)
vzn0 zn0 0 dc 0 ac 1 pwl(0 0 1n 0 2n {vdd} 4n {vdd} 5n 0)
vzn1 zn1 0 dc 0 ac 1 pwl(0 0 1n 0 2n {vdd} 4n {vdd} 5n 0)
vze0 ze0 0 dc 0 ac 1 pwl(0 0 1n 0 2n {vdd} 4n {vdd} 5n 0)
vze1 ze1 0 dc 0 ac 1 pwl(0 0 1n 0 2n {vdd} 4n {vdd} 5n 0)

.control
set num_threads=1
tran 2p 6n
foreach n zo0 zo1 zn0 zn1 ze0 ze1
  meas tran qr_$n integ i(v$n) from=0.9n to=3.5n
  meas tran qf_$n integ i(v$n) from=3.9n to=6n
  let cr = -qr_$n/1.8*1e15
  let cf = qf_$n/1.8*1e15
  echo "swing $n rise_fF = $&cr fall_fF = $&cf"
end
foreach bias 0.2 0.9 1.6
  alter vzo0 dc = $bias
  alter vzo1 dc = $bias
  alter vzn0 dc = $bias
  alter vzn1 dc = $bias
  alter vze0 dc = $bias
  alter vze1 dc = $bias
  ac lin 1 1e6 1e6
  foreach n zo0 zo1 zn0 zn1 ze0 ze1
    let c = -imag(i(v$n))/(2*pi*1e6)*1e15
    echo "ac $n z=$bias C_fF = $&c"
  end
end
.endc
.end

bcr_dffcg_1 case S2: slow CLK fall and slow D with D different from Q, extracted cell, ss 1.6 V 100 C
* Run from the repository root after make: ngspice -b tests/cases/dffcg_slow_clock_fall_ss.sp
* Each flop holds Q = 0 from the rising edge at 2 ns. A false capture shows as Q rising before the
* next rising edge at 20 ns. The ramps are 0 to 100 %, 1.25 times the 10 to 90 % slew named.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include build/extracted/bcr_dffcg_1.spice
.temp 100
vpwr vpwr 0 1.6
vgnd vgnd 0 0

* f: D rises at 5 ns while CLK is high, CLK falls at 8 ns with a 0.1 ns slew
* s: the same with a 1.5 ns CLK slew
* d: CLK falls with a 1.5 ns slew, D rises at 12 ns while CLK is low with a 1.5 ns slew
vclkf clkf 0 pwl(0 0 2n 0 2.1n 1.6 8n 1.6 8.125n 0 20n 0 20.1n 1.6)
vclks clks 0 pwl(0 0 2n 0 2.1n 1.6 8n 1.6 9.875n 0 20n 0 20.1n 1.6)
vdf df 0 pwl(0 0 5n 0 5.1n 1.6)
vdd dd 0 pwl(0 0 12n 0 13.875n 1.6)
xf clkf df vgnd vgnd vpwr vpwr qf bcr_dffcg_1
xs clks df vgnd vgnd vpwr vpwr qs bcr_dffcg_1
xd clks dd vgnd vgnd vpwr vpwr qd bcr_dffcg_1
cqf qf 0 5f
cqs qs 0 5f
cqd qd 0 5f

.control
set num_threads=1
tran 5p 24n
foreach c f s d
  meas tran q_low_max_{$c} max v(q{$c}) from=8n to=19.9n
  meas tran ckg_low_max_{$c} max v(x{$c}.ckg) from=8n to=19.9n
  meas tran q_after_edge_{$c} min v(q{$c}) from=22n to=24n
end
.endc
.end

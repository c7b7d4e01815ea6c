bcr_dfftg_1 schematic: setup sweep, D rising and D falling, tt 1.8 V 25 C
* corners: tt_025C_1v80
.include cdl/bcr_dfftg_1.cdl
.param tsu=200p
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* old value taken at 5 ns, test edge at 15 ns (50% at 15.05 ns), D 50% crossing tsu before it
vclk clk 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd})
vdr dr 0 pwl(0 0 {15e-9-tsu} 0 {15.1e-9-tsu} {vdd})
vdf df 0 pwl(0 {vdd} {15e-9-tsu} {vdd} {15.1e-9-tsu} 0)
xr clk dr vgnd vgnd vpwr vpwr qr bcr_dfftg_1
xf clk df vgnd vgnd vpwr vpwr qf bcr_dfftg_1
cqr qr 0 5f
cqf qf 0 5f

.control
set num_threads=1
let half = vdd/2
set rise_open = 1
set fall_open = 1
set rise_setup = none
set fall_setup = none
foreach tsu 200p 190p 180p 170p 160p 150p 140p 130p 120p 110p 100p 90p 80p 70p 60p 50p 40p 30p 20p 10p 0p
  alterparam tsu=$tsu
  reset
  tran 5p 20n
  meas tran qr_end find v(qr) at=19n
  meas tran qf_end find v(qf) at=19n
  if $rise_open eq 1 and qr_end gt half
    set rise_setup = $tsu
    meas tran tcq_r trig v(clk) val=$&half td=14n rise=1 targ v(qr) val=$&half rise=1
    echo "sweep D rising tsu = $tsu Q = $&qr_end clock-to-Q = $&tcq_r"
  else
    set rise_open = 0
    echo "sweep D rising tsu = $tsu Q = $&qr_end missed"
  end
  if $fall_open eq 1 and qf_end lt half
    set fall_setup = $tsu
    meas tran tcq_f trig v(clk) val=$&half td=14n rise=1 targ v(qf) val=$&half fall=1
    echo "sweep D falling tsu = $tsu Q = $&qf_end clock-to-Q = $&tcq_f"
  else
    set fall_open = 0
    echo "sweep D falling tsu = $tsu Q = $&qf_end missed"
  end
  destroy all
end
echo "setup D rising = $rise_setup D falling = $fall_setup"
.endc
.end

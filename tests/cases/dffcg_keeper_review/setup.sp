bcr_dffcg_1 keeper review: setup by bisection, D rising and falling
.include cdl/bcr_dffcg_1.cdl
.include tests/cases/dffcg_keeper_review/cells/parasitics.sp
.include tests/cases/dffcg_keeper_review/cells/dffcg_est.sp
.include tests/cases/dffcg_keeper_review/cells/variants.sp
.csparam vdd={vdd}

* the edge at 5 ns sets Q to d0, then D moves to d1 with its 50% point lead before the rising
* CLK edge at 15 ns
.param lead=4.5n d0=0 d1=1
vclk clk 0 pulse(0 {vdd} 4.967n 66p 66p 4.934n 10n)
vd d 0 pwl(0 {d0*vdd} {15n-lead-33p} {d0*vdd} {15n-lead+33p} {d1*vdd})
vpwr vpwr 0 {vdd}

xf clk d 0 0 vpwr vpwr qf dffcg_est
xk clk d 0 0 vpwr vpwr qk dffcg_slck_gate
cqf qf 0 5f
cqk qk 0 5f

.tran 5p 19n 0 5p

.control
let half = vdd/2
let top = 0.9*vdd
let bottom = 0.1*vdd
set vhalf = "$&half"
set vtop = "$&top"
set vbottom = "$&bottom"
foreach q qf qk
  foreach dir rise fall
    strcmp other $dir rise
    if $other = 0
      alterparam d0 = 0
      alterparam d1 = 1
    else
      alterparam d0 = 1
      alterparam d1 = 0
    end

    * the reference capture with D 4.5 ns ahead of the edge
    alterparam lead = 4.5e-9
    reset
    run
    meas tran cq_ref trig v(clk) val=$vhalf rise=2 targ v({$q}) val=$vhalf $dir=1 td=14n
    let limit = 1.1*cq_ref
    set nominal = "$&cq_ref"
    set limit = "$&limit"
    destroy all

    * capture rule: Q at the new value 3 ns after the edge
    * push rule: also CLK to Q within 10% of the reference
    foreach rule capture push
      set pass = 4.5e-9
      set fail = 0
      set open = 1
      while $open
        let mid = ($pass + $fail)/2
        set mid = "$&mid"
        alterparam lead = $mid
        reset
        run
        meas tran qend find v({$q}) at=18n
        let ok = qend gt $vtop
        strcmp other $dir fall
        if $other = 0
          let ok = qend lt $vbottom
        end
        strcmp other $rule push
        if $other = 0
          meas tran cq_try trig v(clk) val=$vhalf rise=2 targ v({$q}) val=$vhalf $dir=1 td=14n
          if cq_try gt $limit
            let ok = 0
          end
        end
        if ok
          set pass = $mid
        else
          set fail = $mid
        end
        let gap = $pass - $fail
        let open = gap gt 5e-12
        set open = "$&open"
        destroy all
      end
      echo "setup {$q} $dir $rule $pass"
    end
    echo "cq_nominal {$q} $dir $nominal"
  end
end
.endc
.end

* ardlam step: contrast-0.15 steps at 100 pA and 10 nA

.include spice/ardlam_tile.spice
.include benches/include/ardlam_bench.spice
.include benches/include/ardlam_fixture.spice

.param ibg=100p ratio=1.15 tstep=100u vmset={im_mid}

vdd VDD 0 {vdd}
xfix VDD PD0 OUT0 VM bench_fixture ibg={ibg}
xvm VDD 0 VM bench_vm im={vmset}

* measured photodiode: step with 10 us linear edges from the adapted state
iph0 PD0 0 PWL(0 {ibg} {tstep} {ibg} {tstep+10u} {ibg*ratio})

.control
* figures are kept in variables because each tran opens a new plot
set all_meet = 1
foreach setting slow mid fast
  alterparam vmset = im_{$setting}
  foreach bg 100p 10n
    alterparam ibg = $bg
    alterparam ratio = 1.15
    reset
    if $bg eq 100p
      tran 2u 3m
    else
      tran 1u 1m
    end
    meas tran out_pre find v(out0) at=100u
    meas tran out_max max v(out0) from=100u
    let up_mv = 1000*(out_max - out_pre)
    set up = $&up_mv

    alterparam ratio = 0.8695652174
    reset
    if $bg eq 100p
      tran 2u 3m
    else
      tran 1u 1m
    end
    meas tran out_pre find v(out0) at=100u
    meas tran out_min min v(out0) from=100u
    let down_mv = 1000*(out_pre - out_min)
    let up_mv = $up
    let smaller = up_mv
    if down_mv lt up_mv
      let smaller = down_mv
    end
    echo "up_{$bg}_{$setting}_mv = $&up_mv"
    echo "down_{$bg}_{$setting}_mv = $&down_mv"
    echo "peak_{$bg}_mv = $&smaller"
    if smaller lt 25
      set all_meet = 0
    end
  end
end

* 1 only when both backgrounds reach the limit at every VM setting
echo "meets = $all_meet"
.endc
.end

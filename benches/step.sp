* ardlam step: contrast-0.15 steps at 100 pA and 10 nA

.include spice/ardlam_tile.spice
.include benches/include/ardlam_bench.spice
.include benches/include/ardlam_fixture.spice

.param ibg=100p ratio=1.15 tstep=100u vmset={im_mid}

vdd VDD 0 {vdd}
xtile VDDT 0 PD0 PD1 PD2 PD3 VU VM IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 ardlam_tile
xfix VDD VDDT PD0 PD1 PD2 PD3 VU IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 bench_fixture ibg={ibg}
* VM from the driver, with the rest of the array on the line at the background
xvm VDD 0 VU VM bench_vmdrv im={vmset}
xarray VDD 0 PDA VU VM bench_array n=252
iarray PDA 0 {252*ibg}

* measured photodiode: step with 10 us linear edges from the adapted state
iph0 PD0 0 PWL(0 {ibg} {tstep} {ibg} {tstep+10u} {ibg*ratio})

.control
* A failed operating point falls back to one second of transient in
* steps of 0.1 ms, which reaches the adapted state even at the slowest setting.
* With the driver on VM, 0.3 ms steps stopped with "timestep too small" in
* five mismatch samples at ss_cold and 70 C.
optran 1 1 1 100u 1 0

set all_meet = 1
foreach setting slow mid fast
  alterparam vmset = im_{$setting}
  foreach bg 100p 10n
    alterparam ibg = $bg
    let peak_mv = 1e9
    foreach ratio 1.15 0.8695652174
      alterparam ratio = $ratio
      reset
      if $bg eq 100p
        tran 2u 3m
      else
        tran 1u 1m
      end

      * A pixel that is not adapted before the step has no valid peak, so
      * it counts as 0 mV and fails the sample instead of voiding the run.
      let offset = v(xtile.xpix0.v1) - v(xtile.xpix0.vpl)
      meas tran offset_pre find offset at=99u
      if abs(offset_pre) gt 0.03
        echo "unadapted_{$bg}_{$setting} = $&offset_pre"
        let swing_mv = 0
      else
        meas tran out_pre find v(out0) at=100u
        meas tran out_max max v(out0) from=100u
        meas tran out_min min v(out0) from=100u
        if $ratio gt 1
          let swing_mv = 1000*(out_max - out_pre)
          echo "up_{$bg}_{$setting}_mv = $&swing_mv"
        else
          let swing_mv = 1000*(out_pre - out_min)
          echo "down_{$bg}_{$setting}_mv = $&swing_mv"
        end
      end
      if swing_mv lt peak_mv
        let peak_mv = swing_mv
      end
    end
    echo "peak_{$bg}_mv = $&peak_mv"
    if peak_mv lt 25
      set all_meet = 0
    end
  end
end

* 1 only when both backgrounds reach the limit at every VM setting
echo "meets = $all_meet"
.endc
.end

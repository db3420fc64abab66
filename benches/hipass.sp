* ardlam hipass: transimpedance from PD current to OUT at three backgrounds

.include spice/ardlam_tile.spice
.include benches/include/ardlam_bench.spice
.include benches/include/ardlam_fixture.spice

.param ibg=1n vmset={im_mid}

vdd VDD 0 {vdd}
xtile VDDT 0 PD0 PD1 PD2 PD3 VU VM IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 ardlam_tile
xfix VDD VDDT PD0 PD1 PD2 PD3 VU IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 bench_fixture ibg={ibg}
* VM from the driver, with the rest of the array on the line at the background
xvm VDD 0 VU VM bench_vmdrv im={vmset}
xarray VDD 0 PDA VU VM bench_array n=252
iarray PDA 0 {252*ibg}
iph0 PD0 0 dc {ibg} ac 1

.control
set wr_singlescale
set wr_vecnames
* A failed operating point falls back to one second of transient in
* steps of 0.3 ms, which reaches the adapted state even at the slowest setting.
optran 1 1 1 300u 1 0

foreach setting slow mid fast
  alterparam vmset = im_{$setting}
  foreach bg 100p 1n 10n
    alterparam ibg = $bg
    reset
    op
    print v(pd0) v(xtile.xpix0.v1) v(xtile.xpix0.vpl) v(xtile.xpix0.xadapt.vb) v(out0) v(vm)

    * the small-signal corner is only the pixel's at the adapted point
    let offset = v(xtile.xpix0.v1) - v(xtile.xpix0.vpl)
    if abs(offset) gt 0.03
      echo "error: pixel 0 is not adapted at $bg and the $setting setting (V1 - VPL = $&offset V)"
      quit 1
    end

    ac dec 20 1m 1meg
    let mag_db = db(v(out0))
    wrdata hipass_{$setting}_{$bg}.txt mag_db
  end
end
.endc
.end

* ardlam plots: contrast steps of 0.15 up and down at one background

.include corner.spice
.include ../../extracted/ardlam_tile.spice
.include ../../../benches/include/ardlam_bench.spice
.include ../../../benches/include/ardlam_fixture.spice

.param ibg=1n ratio=1.15 tstep=100u vmset={im_mid}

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
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "t_step 1e-4" > contrast_meta.txt
alterparam ibg = $background

* the benches' fallback: one second of transient in 0.3 ms steps
optran 1 1 1 300u 1 0

foreach ratio 1.15 0.8695652174
  alterparam ratio = $ratio
  if $ratio gt 1
    set edge = up
  else
    set edge = down
  end
  reset
  tran 1u 5.1m

  let offset = v(xtile.xpix0_v1) - v(xtile.xpix0_vpl)
  meas tran offset_pre find offset at=99u
  if abs(offset_pre) gt 0.03
    echo "error: pixel 0 is not adapted before the $edge step at $background (V1 - VPL = $&offset_pre V)"
    quit 1
  end

  let out = v(out0)
  let v1 = v(xtile.xpix0_v1)
  wrdata contrast_{$edge}.txt out v1
end
.endc
.end

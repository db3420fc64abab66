* ardlam tuning: contrast-0.15 step at 1 nA at both ends of the VM range

.include spice/ardlam_tile.spice
.include benches/include/ardlam_bench.spice
.include benches/include/ardlam_fixture.spice

.param ibg=1n ratio=1.15 tstep=1m vmset={im_slow}
.param fine_step=2u fine_span=2m t_stop=300m
.csparam t_step={tstep}
.csparam t_stop={t_stop}

vdd VDD 0 {vdd}
xtile VDDT 0 PD0 PD1 PD2 PD3 VU VM IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 ardlam_tile
xfix VDD VDDT PD0 PD1 PD2 PD3 VU IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 bench_fixture ibg={ibg}
* VM from the driver, with the rest of the array on the line at the background
xvm VDD 0 VU VM bench_vmdrv im={vmset}
xarray VDD 0 PDA VU VM bench_array n=252
iarray PDA 0 {252*ibg}

iph0 PD0 0 PWL(0 {ibg} {tstep} {ibg} {tstep+10u} {ibg*ratio})

* Solver pacing on a node of its own: breakpoints fine_step apart for
* fine_span after the step, so the fast setting's recovery of 75 to 135 us
* holds far more than the ten samples that its time constant needs.
vpace pace 0 PULSE(0 1 {tstep} {fine_step} {fine_step} {fine_step} {4*fine_step} {fine_span/(4*fine_step)})
rpace pace 0 1k

.control
set wr_singlescale
set wr_vecnames
echo "t_step $&t_step" > tuning_meta.txt
echo "t_stop $&t_stop" >> tuning_meta.txt

* A failed operating point falls back to one second of transient in
* steps of 0.3 ms, which reaches the adapted state even at the slowest setting.
optran 1 1 1 300u 1 0

foreach setting slow fast
  alterparam vmset = im_{$setting}
  reset
  tran 20u $&t_stop

  * adapted before the step, or the time constant means nothing
  let offset = v(xtile.xpix0.v1) - v(xtile.xpix0.vpl)
  meas tran offset_pre find offset at=0.99m
  if abs(offset_pre) gt 0.03
    echo "error: pixel 0 is not adapted before the step at the $setting setting (V1 - VPL = $&offset_pre V)"
    quit 1
  end

  let v1 = v(xtile.xpix0.v1)
  let out = v(out0)
  wrdata tuning_{$setting}.txt v1 out
end
.endc
.end

* ardlam adapt: one-decade steps ending at 1 nA, up from 100 pA and down from 10 nA

.include spice/ardlam_tile.spice
.include benches/include/ardlam_bench.spice
.include benches/include/ardlam_fixture.spice

.param ibg=100p ratio=10 tstep=1m vmset={im_mid}
.param fine_step=0.2u fine_span=2m t_stop=300m
.csparam t_step={tstep}
.csparam fine_step={fine_step}
.csparam fine_span={fine_span}
.csparam t_stop={t_stop}

vdd VDD 0 {vdd}
xtile VDDT 0 PD0 PD1 PD2 PD3 VU VM IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 ardlam_tile
xfix VDD VDDT PD0 PD1 PD2 PD3 VU IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 bench_fixture ibg={ibg}
* VM from the driver, with the rest of the array on the line at the background
xvm VDD 0 VU VM bench_vmdrv im={vmset}
xarray VDD 0 PDA VU VM bench_array n=252
iarray PDA 0 {252*ibg}

* measured photodiode: the neighbours stay at the starting background
iph0 PD0 0 PWL(0 {ibg} {tstep} {ibg} {tstep+10u} {ibg*ratio})

* Solver pacing on a node of its own. The pulse's corners are breakpoints
* fine_step apart for fine_span after the step, which holds the time step to
* 0.2 us over the recovery of about 10 us, while the 20 us step stays elsewhere.
* Each breakpoint costs about four solver steps, because ngspice cuts the step
* tenfold after one. The cheaper paces that were tried are in the design notes.
vpace pace 0 PULSE(0 1 {tstep} {fine_step} {fine_step} {fine_step} {4*fine_step} {fine_span/(4*fine_step)})
rpace pace 0 1k

.control
set wr_singlescale
set wr_vecnames
echo "t_up $&t_step" > adapt_meta.txt
echo "t_down $&t_step" >> adapt_meta.txt
echo "t_stop $&t_stop" >> adapt_meta.txt
echo "fine_step $&fine_step" >> adapt_meta.txt
echo "fine_span $&fine_span" >> adapt_meta.txt

* A failed operating point falls back to one second of transient in
* steps of 0.3 ms, which reaches the adapted state even at the slowest setting.
optran 1 1 1 300u 1 0

foreach setting slow mid fast
  alterparam vmset = im_{$setting}
  foreach start 100p 10n
    alterparam ibg = $start
    if $start eq 100p
      set edge = up
      alterparam ratio = 10
    else
      set edge = down
      alterparam ratio = 0.1
    end
    reset
    tran 20u $&t_stop

    * adapted before the step, or the record means nothing
    let offset = v(xtile.xpix0.v1) - v(xtile.xpix0.vpl)
    meas tran offset_pre find offset at=0.99m
    if abs(offset_pre) gt 0.03
      echo "error: pixel 0 is not adapted before the $edge step at the $setting setting (V1 - VPL = $&offset_pre V)"
      quit 1
    end

    let v1 = v(xtile.xpix0.v1)
    let vb = v(xtile.xpix0.xadapt.vb)
    let out = v(out0)
    wrdata adapt_{$setting}_{$edge}.txt v1 vb out
  end
end
.endc
.end

* ardlam model: decade steps ending at 1 nA on pixel 0, the transistors' reference

.include model_cells.inc
.include steps_timing.inc

.param ibg=100p ratio=10 vmset={im_mid}

vdd VDD 0 {vdd}
xtile VDDT 0 PD0 PD1 PD2 PD3 VU VM IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 ardlam_tile
xfix VDD VDDT PD0 PD1 PD2 PD3 VU IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 bench_fixture ibg={ibg}
* VM from the driver, with the rest of the array on the line at the background
xvm VDD 0 VU VM bench_vmdrv im={vmset}
xarray VDD 0 PDA VU VM bench_array n=252
iarray PDA 0 {252*ibg}

* measured photodiode, as in the adapt bench: the neighbours stay at the starting background
iph0 PD0 0 PWL(0 {ibg} {t_step} {ibg} {t_step+t_edge} {ibg*ratio})

.control
set wr_singlescale
set wr_vecnames

* A failed operating point falls back to one second of transient in
* steps of 0.3 ms, which reaches the adapted state even at the slowest setting.
optran 1 1 1 300u 1 0

* The grid's breakpoints hold the time step at t_grid for the first 2 ms
* after the step. Where the time step is t_grid over the whole record they
* would only cut it further, so there they are shifted past the record.
foreach setting slow mid fast
  alterparam vmset = im_{$setting}
  let shift = grid_shift_{$setting}
  alterparam grid_shift = $&shift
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
    let t_stop = t_stop_{$setting}
    let t_max = t_max_{$setting}
    tran $&t_grid $&t_stop 0 $&t_max

    * adapted before the step, or the record means nothing
    let offset = v(V1_PROBE) - v(VPL_PROBE)
    meas tran offset_pre find offset at=$&t_step
    if abs(offset_pre) gt 0.03
      echo "error: pixel 0 is not adapted before the $edge step at the $setting setting (V1 - VPL = $&offset_pre V)"
      quit 1
    end

    let v1 = v(V1_PROBE)
    let vpl = v(VPL_PROBE)
    let vb = v(VB_PROBE)
    let out = v(out0)
    wrdata steps_{$setting}_{$edge}.txt v1 vpl vb out
  end
end
.endc
.end

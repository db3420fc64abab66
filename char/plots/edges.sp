* ardlam plots: contrast-0.15 steps at 1 nA against the edge time of the photocurrent

.include corner.spice
.include ../../extracted/ardlam_tile.spice
.include ../../../benches/include/ardlam_bench.spice
.include ../../../benches/include/ardlam_fixture.spice

.param ibg=1n ratio=1.15 tstep=100u tedge=10u vmset={im_mid}

vdd VDD 0 {vdd}
xtile VDDT 0 PD0 PD1 PD2 PD3 VU VM IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 ardlam_tile
xfix VDD VDDT PD0 PD1 PD2 PD3 VU IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 bench_fixture ibg={ibg}
* VM from the driver, with the rest of the array on the line at the background
xvm VDD 0 VU VM bench_vmdrv im={vmset}
xarray VDD 0 PDA VU VM bench_array n=252
iarray PDA 0 {252*ibg}

* measured photodiode: step with a linear edge of tedge from the adapted state
iph0 PD0 0 PWL(0 {ibg} {tstep} {ibg} {tstep+tedge} {ibg*ratio})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "direction edge edge_s t_stop" > edges_runs.txt
alterparam vmset = im_{$setting}

* the benches' fallback: one second of transient in 0.3 ms steps
optran 1 1 1 300u 1 0

foreach edge 10u 30u 100u 300u 1m 3m 10m
  alterparam tedge = $edge

  * The peak comes at about the end of the edge, so the record runs one
  * more edge time and 2 ms past it. The time step follows the edge, held
  * to 1 us for the fast ones as in the function bench.
  let edge_s = $edge
  let t_stop = 100u + 2 * edge_s + 2m
  let max_step = edge_s / 500
  if max_step lt 1e-6
    let max_step = 1e-6
  end

  foreach ratio 1.15 0.8695652174
    alterparam ratio = $ratio
    if $ratio gt 1
      set direction = up
    else
      set direction = down
    end
    reset
    tran $&max_step $&t_stop 0 $&max_step

    let offset = v(xtile.xpix0_v1) - v(xtile.xpix0_vpl)
    meas tran offset_pre find offset at=99u
    if abs(offset_pre) gt 0.03
      echo "error: pixel 0 is not adapted before the $direction step with a $edge edge at the $setting setting (V1 - VPL = $&offset_pre V)"
      quit 1
    end

    let out = v(out0)
    let v1 = v(xtile.xpix0_v1)
    wrdata edges_{$direction}_{$edge}.txt out v1
    echo "$direction $edge $&edge_s $&t_stop" >> edges_runs.txt
  end
end

* written last, so that make takes only a finished run
echo "t_step 1e-4" > edges_meta.txt
.endc
.end

* ardlam plots: high-pass corner at 1 nA against the VM generator current

.include corner.spice
.include ../../extracted/ardlam_tile.spice
.include ../../../benches/include/ardlam_bench.spice
.include ../../../benches/include/ardlam_fixture.spice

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
set num_threads=1
set wr_singlescale
set wr_vecnames

* the benches' fallback: one second of transient in 0.3 ms steps
optran 1 1 1 300u 1 0

* A point that loses the adapted state gets a line but no sweep, so it
* can be listed and left out of the curve.
echo "point im_ua offset_mv adapted" > tau_points.txt
foreach point 1.5n 2.2n 3.2n 4.7n 6.8n 10n 15n 22n 33n 47n im_fast im_mid im_slow
  alterparam vmset = $point
  reset
  op
  let im_ua = 1e6 * @i.xvm.iset[dc]
  let offset_mv = 1e3 * (v(xtile.xpix0_v1) - v(xtile.xpix0_vpl))
  if abs(offset_mv) gt 30
    echo "$point $&im_ua $&offset_mv 0" >> tau_points.txt
  else
    echo "$point $&im_ua $&offset_mv 1" >> tau_points.txt
    ac dec 20 1m 1meg
    let mag_db = db(v(out0))
    wrdata tau_{$point}.txt mag_db
  end
end
.endc
.end

* ardlam supply: tile supply current less photocurrent, per pixel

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
iph0 PD0 0 {ibg}

.save i(v.xfix.vsense)

.control
* A failed operating point falls back to one second of transient in
* steps of 0.3 ms, which reaches the adapted state even at the slowest setting.
optran 1 1 1 300u 1 0

foreach bg 100p 1n 10n
  alterparam ibg = $bg
  reset
  tran 1u 200u
  meas tran tile_a avg i(v.xfix.vsense) from=100u to=200u
  let idd_ua = 1e6*(tile_a - 4*$bg)/4
  echo "idd_ua = $&idd_ua"
end
.endc
.end

* ardlam supply: tile supply current less photocurrent, per pixel

.include spice/ardlam_tile.spice
.include benches/include/ardlam_bench.spice
.include benches/include/ardlam_fixture.spice

.param ibg=1n vmset={im_mid}

vdd VDD 0 {vdd}
xfix VDD PD0 OUT0 VM bench_fixture ibg={ibg}
xvm VDD 0 VM bench_vm im={vmset}
iph0 PD0 0 {ibg}

.save i(v.xfix.vsense)
.save @n.xfix.xtile.xpix0.xbuf.xm2.nsg13_lv_nmos[ids]
.save @n.xfix.xtile.xpix1.xbuf.xm2.nsg13_lv_nmos[ids]
.save @n.xfix.xtile.xpix2.xbuf.xm2.nsg13_lv_nmos[ids]
.save @n.xfix.xtile.xpix3.xbuf.xm2.nsg13_lv_nmos[ids]

.control
* A failed operating point falls back to one second of transient at 1 ms
* steps, which reaches the adapted state even at the slowest setting.
optran 1 1 1 1m 1 0

foreach bg 100p 1n 10n
  alterparam ibg = $bg
  reset
  tran 1u 200u
  meas tran tile_a avg i(v.xfix.vsense) from=100u to=200u
  let idd_ua = 1e6*(tile_a - 4*$bg)/4
  echo "idd_ua = $&idd_ua"
  foreach pixel 0 1 2 3
    meas tran buffer_a avg @n.xfix.xtile.xpix{$pixel}.xbuf.xm2.nsg13_lv_nmos[ids] from=100u to=200u
    let buffer_na = 1e9*buffer_a
    echo "buffer{$pixel}_{$bg}_na = $&buffer_na"
  end
end
.endc
.end

* ardlam loop: receptor loop broken at the Q5 gate, Tian double injection

* The break sits inside the pixel, so the deck carries its own copy of
* ardlam_pixel with xfront's VPL pin on VPLG. Keep it in step with
* spice/ardlam_pixel.spice.
.include spice/ardlam_pixel.spice
.include benches/include/ardlam_bench.spice

.subckt loop_pixel VDD VSS PD VU VM IREF OUT
xfront VDD VSS PD V1 VPLG VU ardlam_front
xdiv V1 VPL VSS ardlam_divider
xadapt VDD VSS V1 VPL VM ardlam_adapt
xbuf VDD VSS V1 OUT VBN ardlam_buffer
xbias VSS IREF VBN ardlam_bias

* injection: 0 V and 0 A at DC, so the operating point is the closed loop's
vinj VPLG VPL dc 0 ac {vac}
iinj VSS VPL dc 0 ac {iac}

.ends loop_pixel

.subckt loop_tile VDD VSS PD0 PD1 PD2 PD3 VU VM IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3
xpix0 VDD VSS PD0 VU VM IREF0 OUT0 loop_pixel
xpix1 VDD VSS PD1 VU VM IREF1 OUT1 ardlam_pixel
xpix2 VDD VSS PD2 VU VM IREF2 OUT2 ardlam_pixel
xpix3 VDD VSS PD3 VU VM IREF3 OUT3 ardlam_pixel
.ends loop_tile

.param ibg=10n vac=1 iac=0

vdd VDD 0 {vdd}
xtile VDD 0 PD0 PD1 PD2 PD3 VU VM IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 loop_tile
xvu VDD 0 VU bench_vu
* VM from the driver, with the rest of the array on the line at the background
xvm VDD 0 VU VM bench_vmdrv im={im_mid}
xarray VDD 0 PDA VU VM bench_array n=252
iarray PDA 0 {252*ibg}

* photodiodes
iph0 PD0 0 {ibg}
iph1 PD1 0 {ibg}
iph2 PD2 0 {ibg}
iph3 PD3 0 {ibg}
cpd0 PD0 0 100f
cpd1 PD1 0 100f
cpd2 PD2 0 100f
cpd3 PD3 0 100f

* reference currents from the pixel supply
iref0 VDD IREF0 50n
iref1 VDD IREF1 50n
iref2 VDD IREF2 50n
iref3 VDD IREF3 50n

cout0 OUT0 0 500f
cout1 OUT1 0 500f
cout2 OUT2 0 500f
cout3 OUT3 0 500f

.control
set wr_singlescale
set wr_vecnames

* probes of pixel 0 and the injection source
set v1 = xtile.xpix0.v1
set vpl = xtile.xpix0.vpl
set inj = v.xtile.xpix0.vinj

* A failed operating point falls back to one second of transient in
* steps of 0.3 ms, which reaches the adapted state even at the slowest setting.
optran 1 1 1 300u 1 0

echo > loop_op.txt
foreach bg 100p 300p 1n 10n
  alterparam ibg = $bg
  alterparam vac = 1
  alterparam iac = 0
  reset
  op
  let offset = v($v1) - v($vpl)
  if abs(offset) gt 0.03
    echo "error: pixel 0 is not adapted at $bg (V1 - VPL = $&offset V)"
    quit 1
  end
  let vdd_op = v(vdd)
  let pd_op = v(pd0)
  let v1_op = v($v1)
  let vpl_op = v($vpl)
  echo "vdd_$bg $&vdd_op" >> loop_op.txt
  echo "pd_$bg $&pd_op" >> loop_op.txt
  echo "v1_$bg $&v1_op" >> loop_op.txt
  echo "vpl_$bg $&vpl_op" >> loop_op.txt
  ac dec 20 1m 100meg
  let vpl_re = real(v($vpl))
  let vpl_im = imag(v($vpl))
  let v1_re = real(v($v1))
  let v1_im = imag(v($v1))
  let pd_re = real(v(pd0))
  let pd_im = imag(v(pd0))
  wrdata loop_{$bg}_voltage.txt vpl_re vpl_im v1_re v1_im pd_re pd_im

  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 20 1m 100meg
  let inj_re = real(i($inj))
  let inj_im = imag(i($inj))
  wrdata loop_{$bg}_current.txt inj_re inj_im
end
.endc
.end

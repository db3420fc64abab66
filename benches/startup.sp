* ardlam startup: supply ramp from zero at 100 pA, slowest VM setting

.include spice/ardlam_tile.spice
.include benches/include/ardlam_bench.spice

.param ibg=100p vmset={im_slow} tramp=10u t_stop=2
.csparam t_stop={t_stop}

* The flat points after the ramp are breakpoints, 20 a decade up to 20 ms,
* so the solver cannot double its step past the early settling and the
* times resolve to about 12 %. Beyond 20 ms the 2 ms step limit holds.
vdd VDD 0 pwl(0 0 {tramp} {vdd}
+ 11.2u {vdd} 12.6u {vdd} 14.1u {vdd} 15.8u {vdd} 17.8u {vdd} 20u {vdd} 22.4u {vdd} 25.1u {vdd}
+ 28.2u {vdd} 31.6u {vdd} 35.5u {vdd} 39.8u {vdd} 44.7u {vdd} 50.1u {vdd} 56.2u {vdd} 63.1u {vdd}
+ 70.8u {vdd} 79.4u {vdd} 89.1u {vdd} 100u {vdd} 112u {vdd} 126u {vdd} 141u {vdd} 158u {vdd}
+ 178u {vdd} 200u {vdd} 224u {vdd} 251u {vdd} 282u {vdd} 316u {vdd} 355u {vdd} 398u {vdd}
+ 447u {vdd} 501u {vdd} 562u {vdd} 631u {vdd} 708u {vdd} 794u {vdd} 891u {vdd} 1m {vdd}
+ 1.12m {vdd} 1.26m {vdd} 1.41m {vdd} 1.58m {vdd} 1.78m {vdd} 2m {vdd} 2.24m {vdd} 2.51m {vdd}
+ 2.82m {vdd} 3.16m {vdd} 3.55m {vdd} 3.98m {vdd} 4.47m {vdd} 5.01m {vdd} 5.62m {vdd} 6.31m {vdd}
+ 7.08m {vdd} 7.94m {vdd} 8.91m {vdd} 10m {vdd} 11.2m {vdd} 12.6m {vdd} 14.1m {vdd} 15.8m {vdd}
+ 17.8m {vdd} 20m {vdd})
xtile VDD 0 PD0 PD1 PD2 PD3 VU VM IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 ardlam_tile
xvu VDD 0 VU bench_vu

* VM from the driver, its IM rising with the supply as the references do,
* and the rest of the array on the line at the background
iset VDD img pwl(0 0 {tramp} {vmset})
rline img IM 10k
cline IM 0 1p
iphref IPHREF 0 1n
cphref IPHREF 0 100f
xdrv VDD 0 IM IPHREF VU VM ardlam_vmdrv
xarray VDD 0 PDA VU VM bench_array n=252
iarray PDA 0 {252*ibg}

* photodiodes, lit before the supply comes up
iph0 PD0 0 {ibg}
iph1 PD1 0 {ibg}
iph2 PD2 0 {ibg}
iph3 PD3 0 {ibg}
cpd0 PD0 0 100f
cpd1 PD1 0 100f
cpd2 PD2 0 100f
cpd3 PD3 0 100f

* Reference currents rise with the supply, because a source fed from VDD
* cannot drive its diode above a supply that is still at zero.
iref0 VDD IREF0 pwl(0 0 {tramp} 50n)
iref1 VDD IREF1 pwl(0 0 {tramp} 50n)
iref2 VDD IREF2 pwl(0 0 {tramp} 50n)
iref3 VDD IREF3 pwl(0 0 {tramp} 50n)

cout0 OUT0 0 500f
cout1 OUT1 0 500f
cout2 OUT2 0 500f
cout3 OUT3 0 500f

.control
set wr_singlescale
set wr_vecnames

save v(vdd) v(pd0) v(xtile.xpix0.v1) v(xtile.xpix0.vpl) v(out0)

echo "t_stop $&t_stop" > startup_meta.txt

* every node starts at zero
tran 10n $&t_stop 0 2m uic
let vdd = v(vdd)
let pd = v(pd0)
let v1 = v(xtile.xpix0.v1)
let vpl = v(xtile.xpix0.vpl)
let out = v(out0)
wrdata startup.txt vdd pd v1 vpl out
.endc
.end

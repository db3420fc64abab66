* ardlam startup: supply ramp from zero at 100 pA, slowest VM setting

.include spice/ardlam_tile.spice
.include benches/include/ardlam_bench.spice

.param ibg=100p vmset={vm_slow} tramp=10u

vdd VDD 0 pwl(0 0 {tramp} {vdd})
xtile VDD 0 PD0 PD1 PD2 PD3 VU VM IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 ardlam_tile
xvu VDD 0 VU bench_vu
xvm 0 VM bench_vm vm={vmset}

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

* every node starts at zero
tran 10n 2 0 200u uic
let vdd = v(vdd)
let pd = v(pd0)
let v1 = v(xtile.xpix0.v1)
let vpl = v(xtile.xpix0.vpl)
let out = v(out0)
wrdata startup.txt vdd pd v1 vpl out
.endc
.end

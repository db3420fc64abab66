* ardlam vmdrv_startup: supply ramp from zero with the driver on the array's line

.include benches/include/ardlam_bench.spice

.param im={vmdrv_mid} tramp=10u t_stop=5m
.csparam t_stop={t_stop}

* 20 breakpoints a decade up to 2 ms hold the solver's step during settling
vdd VDD 0 pwl(0 0 {tramp} {vdd}
+ 11.2u {vdd} 12.6u {vdd} 14.1u {vdd} 15.8u {vdd} 17.8u {vdd} 20u {vdd} 22.4u {vdd} 25.1u {vdd}
+ 28.2u {vdd} 31.6u {vdd} 35.5u {vdd} 39.8u {vdd} 44.7u {vdd} 50.1u {vdd} 56.2u {vdd} 63.1u {vdd}
+ 70.8u {vdd} 79.4u {vdd} 89.1u {vdd} 100u {vdd} 112u {vdd} 126u {vdd} 141u {vdd} 158u {vdd}
+ 178u {vdd} 200u {vdd} 224u {vdd} 251u {vdd} 282u {vdd} 316u {vdd} 355u {vdd} 398u {vdd}
+ 447u {vdd} 501u {vdd} 562u {vdd} 631u {vdd} 708u {vdd} 794u {vdd} 891u {vdd} 1m {vdd}
+ 1.12m {vdd} 1.26m {vdd} 1.41m {vdd} 1.58m {vdd} 1.78m {vdd} 2m {vdd})

* Bias currents rise with the supply, because a source fed from VDD cannot
* drive its diode above a supply that is still at zero.
xvu VDD 0 VU bench_vu
iset VDD img pwl(0 0 {tramp} {im})
rline img IM 10k
cline IM 0 1p
xdrv VDD 0 IM IPHREF VU VM ardlam_vmdrv

* reference photodiode, lit before the supply comes up
iphref IPHREF 0 1n
cphref IPHREF 0 100f

* the whole array adapted at 1 nA
xarray VDD 0 PD VU VM bench_array n=256
iph PD 0 256n

.control
set wr_singlescale
set wr_vecnames
foreach setting slow mid fast
  alterparam im = vmdrv_{$setting}
  reset
  tran 2u $&t_stop 0 20u uic
  let vm_v = v(vm)
  wrdata vmdrv_startup_{$setting}.txt vm_v
end
echo "t_stop $&t_stop" > vmdrv_startup_meta.txt
.endc
.end

* ardlam vmdrv_step: decade step up of the whole array on VM from the driver

.include benches/include/ardlam_bench.spice

* backgrounds before the step: the fast setting steps from 1 nA to 10 nA
.param bg_slow=100p bg_mid=100p bg_fast=1n

.param im={vmdrv_mid} ibg=100p tstep=0.5m

vdd VDD 0 {vdd}
xvu VDD 0 VU bench_vu

* the driver as in bench_vmdrv, with its own supply through vdrv
vdrv VDD VDDD 0
iset VDD img {im}
rline img IM 10k
cline IM 0 1p
iphref IPHREF 0 1n
cphref IPHREF 0 100f
xdrv VDDD 0 IM IPHREF VU VM ardlam_vmdrv

* 256 pixels in lockstep, stepped a decade with 10 us edges
vprobe VM VMA 0
xarray VDD 0 PD VU VMA bench_array n=256
iph PD 0 PWL(0 {256*ibg} {tstep} {256*ibg} {tstep+10u} {2560*ibg})

.control
* A failed operating point falls back to one second of transient in
* steps of 0.3 ms, which settles the array's slow setting.
optran 1 1 1 300u 1 0

foreach setting slow mid fast
  alterparam im = vmdrv_{$setting}
  alterparam ibg = bg_{$setting}
  reset
  tran 0.2u 3m 0 0.2u

  meas tran vm_pre find v(vm) at=0.49m
  meas tran vm_max max v(vm) from=0.49m
  meas tran vm_min min v(vm) from=0.49m
  meas tran vm_end find v(vm) at=3m
  meas tran idd_pre find i(vdrv) at=0.49m
  meas tran array_pre find i(vprobe) at=0.49m
  meas tran array_peak min i(vprobe) from=0.49m
  if vm_pre le 0 or vm_pre ge $&vdd
    echo "error: VM before the step is $&vm_pre V"
    quit 1
  end

  * The driver's own current includes its reference photocurrent. The
  * array's pair current leaves VM through the sink, not through vdrv.
  let excursion_mv = 1000*max(vm_max - vm_pre, vm_pre - vm_min)
  let drift_mv = 1000*abs(vm_end - vm_pre)
  let idd_ua = 1e6*idd_pre
  let array_ua = -1e6*array_pre
  let peak_ua = -1e6*array_peak
  echo "vm_{$setting}_v = $&vm_pre"
  echo "excursion_{$setting}_mv = $&excursion_mv"
  echo "end_drift_{$setting}_mv = $&drift_mv"
  echo "array_{$setting}_ua = $&array_ua"
  echo "array_peak_{$setting}_ua = $&peak_ua"
  echo "idd_{$setting}_ua = $&idd_ua"
  echo "excursion_mv = $&excursion_mv"
  echo "idd_ua = $&idd_ua"
end
.endc
.end

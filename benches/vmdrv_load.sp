* ardlam vmdrv_load: VM against an adapted load of 0 to 5 uA into VM

.include benches/include/ardlam_bench.spice

.param im={vmdrv_mid} iload=0

vdd VDD 0 {vdd}
xvu VDD 0 VU bench_vu
xvm VDD 0 VU VM bench_vmdrv im={im}

* the array's line and its pair current
cline VM 0 4p
iload 0 VM {iload}

.control
foreach setting slow mid fast
  alterparam im = vmdrv_{$setting}
  reset
  dc iload 0 5u 0.25u
  let vm_mv = 1000*v(vm)
  let deviation = abs(vm_mv - vm_mv[0])
  let deviation_mv = vecmax(deviation)
  let vm_v = v(vm)[0]
  echo "vm_{$setting}_v = $&vm_v"
  echo "deviation_{$setting}_mv = $&deviation_mv"
  echo "deviation_mv = $&deviation_mv"
end
.endc
.end

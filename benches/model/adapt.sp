* ardlam model: VM at each setting and Q1's current law through the pair

.include model_cells.inc
.include model_point.inc

.param vmset={im_mid} vm_force=0.02 vpl_force={vpl_1n}

vdd VDD 0 {vdd}

* VM from the bench bias model, returning the four pairs of an adapted tile
xvm VDD 0 VM bench_vm im={vmset}
xa0 VDD 0 VPA VPA VM ardlam_adapt
xa1 VDD 0 VPA VPA VM ardlam_adapt
xa2 VDD 0 VPA VPA VM ardlam_adapt
xa3 VDD 0 VPA VPA VM ardlam_adapt
vpa VPA 0 {vpl_1n}

* law: VM and VPL forced, V1 swept; vpl carries Q1's current from V1 into VPL
xlaw VDD 0 V1 VPL VMF ardlam_adapt
vmf VMF 0 {vm_force}
vpl VPL 0 {vpl_force}
v1 V1 0 {vpl_force}

.control
set wr_singlescale
set wr_vecnames

echo "" > adapt_vm.txt
foreach setting slow mid fast
  alterparam vmset = im_{$setting}
  reset
  op
  let level = v(vm)
  echo "$setting $&level" >> adapt_vm.txt
  alterparam vm_force = $&level

  foreach background 100p 1n 10n
    let centre = vpl_{$background}
    alterparam vpl_force = $&centre
    reset
    let start = centre - 0.2
    let stop = centre + 0.2
    dc v1 $&start $&stop 1m
    let delta = v(v1) - v(vpl)
    let current = i(vpl)
    wrdata law_{$setting}_{$background}.txt delta current
  end
end
.endc
.end

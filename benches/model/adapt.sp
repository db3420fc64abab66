* ardlam model: VM at each setting, Q1's current and the pair's through VB, and VB's response

.include model_cells.inc
.include model_point.inc

.param vmset={im_mid} vm_force=0.02 vpl_force={vpl_1n}
.csparam supply={vdd}

vdd VDD 0 {vdd}

* VM from the driver, returning the four pairs of an adapted tile and the
* rest of the array at 1 nA
xvu VDD 0 VU bench_vu
xvm VDD 0 VU VM bench_vmdrv im={vmset}
xarray VDD 0 PDA VU VM bench_array n=252
iarray PDA 0 {252*1n}
xa0 VDD 0 VPA VPA VM ardlam_adapt
xa1 VDD 0 VPA VPA VM ardlam_adapt
xa2 VDD 0 VPA VPA VM ardlam_adapt
xa3 VDD 0 VPA VPA VM ardlam_adapt
vpa VPA 0 {vpl_1n}

* Law: VM and VPL forced, V1 swept. vpl carries Q1's current from V1 into
* VPL, and vmf the pair's from VB through Q3.
xlaw VDD 0 V1 VPL VMF ardlam_adapt
vmf VMF 0 {vm_force}
vpl VPL 0 {vpl_force}
v1 V1 0 dc {vpl_force} ac 1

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

  * V1 over 0.6 V either side of VPL, inside the rails
  foreach background 100p 1n 10n
    let centre = vpl_{$background}
    alterparam vpl_force = $&centre
    reset
    let start = centre - 0.6
    let stop = centre + 0.6
    if start lt 0
      let start = 0
    end
    if stop gt supply
      let stop = supply
    end
    dc v1 $&start $&stop 1m
    let delta = v(v1) - v(vpl)
    let current = i(vpl)
    let vb = v(xlaw.vb)
    let pair = i(vmf)
    wrdata law_{$setting}_{$background}.txt delta current vb pair
  end

  * VB's response to V1 at the adapted point at 1 nA
  alterparam vpl_force = vpl_1n
  reset
  ac dec 20 10 100meg
  let mag = mag(v(xlaw.vb))
  wrdata gate_{$setting}.txt mag
end
.endc
.end

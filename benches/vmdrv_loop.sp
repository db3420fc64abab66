* ardlam vmdrv_loop: the driver's loops broken inside ardlam_vmdrv, Tian double injection
* scripts/vmdrv_loop.tcl runs this deck with ardlam_vmdrv_cut, its copy of
* the supplied ardlam_vmdrv with one terminal moved to the injection.

.include benches/include/ardlam_bench.spice

.param im={vmdrv_mid}

vdd VDD 0 {vdd}
xvu VDD 0 VU bench_vu

* A tile's four pixels on VM, adapted at 1 nA. They are the kit devices of
* bench_array rather than the extracted tile, whose operating point needs
* the transient fallback, which stopped with "timestep too small" at full
* load in some corners once the driver was on VM.
xarray VDD 0 PD VU VM bench_array n=4
iph PD 0 4n

* the driver as in bench_vmdrv
iset VDD img {im}
rline img IM 10k
cline IM 0 1p
iphref IPHREF 0 1n
cphref IPHREF 0 100f
xdrv VDD 0 IM IPHREF VU VM ardlam_vmdrv_cut

* the full array's line and load, set for each case below
cl VM 0 1f
iload 0 VM 0

.control
set wr_singlescale
set wr_vecnames
* A failed operating point falls back to one second of transient in
* steps of 0.3 ms.
optran 1 1 1 300u 1 0
echo > vmdrv_loop_op.txt
foreach setting slow mid fast
  alterparam im = vmdrv_{$setting}
  reset
  * the tile alone, the array's dark line (4 pF, no pair current) and the
  * full array (4 pF and 5 uA)
  foreach load light line full
    alter cl = 4p
    alter iload dc = 0
    strcmp differ $load light
    if $differ eq 0
      alter cl = 1f
    end
    strcmp differ $load full
    if $differ eq 0
      alter iload dc = 5u
    end
    alter @v.xdrv.vinj[acmag] = 1
    alter @i.xdrv.iinj[acmag] = 0
    op
    let vm_op = v(vm)
    if vm_op lt 0.05 or vm_op gt 0.8
      echo "error: VM is $&vm_op V at the $setting setting"
      quit 1
    end
    echo "vm_{$setting}_{$load} $&vm_op" >> vmdrv_loop_op.txt
    ac dec 20 1 1g
    let vm_re = real(v(vm))
    let vm_im = imag(v(vm))
    wrdata vmdrv_loop_{$setting}_{$load}_voltage.txt vm_re vm_im
    alter @v.xdrv.vinj[acmag] = 0
    alter @i.xdrv.iinj[acmag] = 1
    ac dec 20 1 1g
    let inj_re = real(i(v.xdrv.vinj))
    let inj_im = imag(i(v.xdrv.vinj))
    wrdata vmdrv_loop_{$setting}_{$load}_current.txt inj_re inj_im
  end
end
.endc
.end

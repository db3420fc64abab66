* bench models of the chip's bias generator and of the photodiode

* VU: bench current into a diode-connected pMOS with Q6's length, then the bias line
.subckt bench_vu VDD VSS VU iamp=40n
xdiode vug vug VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
iamp vug VSS {iamp}
rline vug VU 10k
cline VU VSS 1p
.ends bench_vu

* VM settings: slowest, middle and fastest adaptation
.param vm_slow=0.25 vm_mid=0.3 vm_fast=0.35

* VM: bench voltage through the same bias line
.subckt bench_vm VSS VM vm=0.3
vset vmg VSS {vm}
rline vmg VM 10k
cline VM VSS 1p
.ends bench_vm

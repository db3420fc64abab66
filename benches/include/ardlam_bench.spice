* bench models of the chip's bias generator and of the photodiode

* VU: bench current into a diode-connected pMOS with Q6's length, then the bias line
.subckt bench_vu VDD VSS VU iamp=40n
xdiode vug vug VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
iamp vug VSS {iamp}
rline vug VU 10k
cline VU VSS 1p
.ends bench_vu

* VM settings: bench currents for the slowest, middle and fastest adaptation
.param im_slow=7.5u im_mid=0.87u im_fast=0.1u

* VM: bench current into a kit resistor, then the bias line
.subckt bench_vm VDD VSS VM im=1u
iset VDD vmg {im}
xres vmg VSS VSS rsil w=1e-6 l=2.86e-3 m=1 b=0
rline vmg VM 10k
cline VM VSS 1p
.ends bench_vm

* bench models of the chip's bias generator and of the photodiode

* VU: bench current into a diode-connected pMOS with Q6's length, then the bias line
.subckt bench_vu VDD VSS VU iamp=40n
xdiode vug vug VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
iamp vug VSS {iamp}
rline vug VU 10k
cline VU VSS 1p
.ends bench_vu

* VM settings: bench currents into the driver's IM pin, the same at every corner
.param im_slow=2.2n im_mid=7.4n im_fast=26n
.param vmdrv_slow={im_slow} vmdrv_mid={im_mid} vmdrv_fast={im_fast}

* VM from ardlam_vmdrv: IM through the bias line, and the driver's
* reference photodiode at 1 nA
.subckt bench_vmdrv VDD VSS VU VM im=7.4n
iset VDD img {im}
rline img IM 10k
cline IM VSS 1p
iphref IPHREF VSS 1n
cphref IPHREF VSS 100f
xdrv VDD VSS IM IPHREF VU VM ardlam_vmdrv
.ends bench_vmdrv

* N pixels in lockstep on VM, each kit device at its leaf cell's size with
* m=N: ardlam_front, ardlam_divider and ardlam_adapt with the re-biased
* pair (lv Q3 0.5u/8u, as the driver's replica). The bench drives PD with
* N times the photocurrent. The line carries 15 fF a pixel.
.subckt bench_array VDD VSS PD VU VM n=252
xq6 V1 VU VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m={n}
xq2 V1 PD VSS VSS sg13_lv_nmos w=4u l=12u ng=1 m={n}
xq5 VDD VPL PD VSS sg13_hv_nmos w=2.25u l=3u ng=1 m={n}
xc1 VPL V1 cap_cmim w=7e-6 l=7e-6 m={2*n}
xcd VPL VSS cap_cmim w=7e-6 l=7e-6 m={23*n}
xq1 VPL VB V1 VDD sg13_lv_pmos w=0.15u l=0.2u ng=1 m={n}
xq4 VDD V1 VB VSS sg13_lv_nmos w=0.15u l=16u ng=1 m={n}
xq3 VB VB VM VSS sg13_lv_nmos w=0.5u l=8u ng=1 m={n}
xcc VB V1 cap_cmim w=8e-6 l=8e-6 m={n}
cpd PD VSS {n*100f}
cline VM VSS {n*15f}
.ends bench_array

* written here: a flat tile with the extraction's net names, pixel 0 only
.subckt ardlam_tile VDD VSS PD0 PD1 PD2 PD3 VU VM IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3
X2 xpix0_vpl xpix0_v1 cap_cmim l=7u w=7u
X53 xpix0_vpl xpix0_xadapt_vb xpix0_v1 VDD sg13_lv_pmos w=0.15u l=0.2u
Cw1 xpix0_v1 xpix0_vpl 2e-15
Cw2 VSS xpix0_vpl 30e-15
Cw3 xpix0_vpl xpix0_xadapt_vb 0.5e-15
Cw4 VSS xpix0_v1 15e-15
Cw5 PD0 xpix0_v1 1.5e-15
Cw6 PD0 xpix0_vpl 0.25e-15
Cw7 PD0 VSS 8e-15
Cw8 VSS xpix1_v1 4e-15
Cw9 xpix0_xadapt_vb xpix0_v1 1.2e-15
Cw10 VSS xpix0_xadapt_vb 3.7e-15
Cw11 VM xpix0_xadapt_vb 1.6e-15
.ends

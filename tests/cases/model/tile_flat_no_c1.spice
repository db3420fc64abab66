* written here: a flat tile that lost the wiring between V1 and VPL
.subckt ardlam_tile VDD VSS PD0 PD1 PD2 PD3 VU VM IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3
X2 xpix0_vpl xpix0_v1 cap_cmim l=7u w=7u
Cw2 VSS xpix0_vpl 30e-15
.ends

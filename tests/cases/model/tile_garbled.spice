* written here: a flat tile with a capacitor value that is not a number
.subckt ardlam_tile VDD VSS PD0 PD1 PD2 PD3 VU VM IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3
Cw1 xpix0_v1 xpix0_vpl 2e-15x
.ends

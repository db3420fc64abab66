* ardlam_tile: 2-by-2 pixels sharing VDD, VSS, VU and VM, one IREF per pixel

.include ardlam_pixel.spice

.subckt ardlam_tile VDD VSS PD0 PD1 PD2 PD3 VU VM IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3
xpix0 VDD VSS PD0 VU VM IREF0 OUT0 ardlam_pixel
xpix1 VDD VSS PD1 VU VM IREF1 OUT1 ardlam_pixel
xpix2 VDD VSS PD2 VU VM IREF2 OUT2 ardlam_pixel
xpix3 VDD VSS PD3 VU VM IREF3 OUT3 ardlam_pixel
.ends ardlam_tile

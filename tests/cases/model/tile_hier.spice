* written here: a hierarchical tile, as the schematic netlist gives it
.subckt ardlam_tile VDD VSS PD0 PD1 PD2 PD3 VU VM IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3
xpix0 VDD VSS PD0 VU VM IREF0 OUT0 ardlam_pixel
.ends

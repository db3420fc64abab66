* ardlam leakage: currents into VPL against Q1's at 100 pA

.include corner.spice
.include ../xschem/ardlam_front.spice
.include ../xschem/ardlam_divider.spice
.include ../xschem/ardlam_adapt.spice
.include ../xschem/ardlam_buffer.spice
.include ../xschem/ardlam_bias.spice
.include ../../spice/ardlam_tile.spice
.include ../../benches/include/ardlam_bench.spice
.include ../../benches/include/ardlam_fixture.spice

.param ibg=100p vmset={im_mid}

vdd VDD 0 {vdd}
xtile VDDT 0 PD0 PD1 PD2 PD3 VU VM IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 ardlam_tile
xfix VDD VDDT PD0 PD1 PD2 PD3 VU IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 bench_fixture ibg={ibg}
* VM from the driver, with the rest of the array on the line at the background
xvm VDD 0 VU VM bench_vmdrv im={vmset}
xarray VDD 0 PDA VU VM bench_array n=252
iarray PDA 0 {252*ibg}
iph0 PD0 0 {ibg}

.control
set num_threads=1
optran 1 1 1 300u 1 0
op
let q1 = @n.xtile.xpix0.xadapt.xm1.nsg13_lv_pmos[ids]
let q1_gate_drain = @n.xtile.xpix0.xadapt.xm1.nsg13_lv_pmos[igd]
let q1_junction_drain = @n.xtile.xpix0.xadapt.xm1.nsg13_lv_pmos[ijd]
let q5_gate_source = @n.xtile.xpix0.xfront.xm5.nsg13_hv_nmos[igs]
let q5_gate_drain = @n.xtile.xpix0.xfront.xm5.nsg13_hv_nmos[igd]
let q5_gate_bulk = @n.xtile.xpix0.xfront.xm5.nsg13_hv_nmos[igb]
let v1_minus_vpl = v(xtile.xpix0.v1) - v(xtile.xpix0.vpl)
print q1 q1_gate_drain q1_junction_drain q5_gate_source q5_gate_drain q5_gate_bulk v1_minus_vpl
.endc
.end

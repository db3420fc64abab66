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
xfix VDD PD0 OUT0 VM bench_fixture ibg={ibg}
xvm VDD 0 VM bench_vm im={vmset}
iph0 PD0 0 {ibg}

.control
set num_threads=1
op
let q1 = @n.xfix.xtile.xpix0.xadapt.xm1.nsg13_lv_pmos[ids]
let q1_gate_drain = @n.xfix.xtile.xpix0.xadapt.xm1.nsg13_lv_pmos[igd]
let q1_junction_drain = @n.xfix.xtile.xpix0.xadapt.xm1.nsg13_lv_pmos[ijd]
let q5_gate_source = @n.xfix.xtile.xpix0.xfront.xm5.nsg13_hv_nmos[igs]
let q5_gate_drain = @n.xfix.xtile.xpix0.xfront.xm5.nsg13_hv_nmos[igd]
let q5_gate_bulk = @n.xfix.xtile.xpix0.xfront.xm5.nsg13_hv_nmos[igb]
let v1_minus_vpl = v(xfix.xtile.xpix0.v1) - v(xfix.xtile.xpix0.vpl)
print q1 q1_gate_drain q1_junction_drain q5_gate_source q5_gate_drain q5_gate_bulk v1_minus_vpl
.endc
.end

* ardlam window: Q1's current against VM as a bench voltage, with every current on VPL

.include corner.spice
.include ../../xschem/ardlam_front.spice
.include ../../xschem/ardlam_divider.spice
.include ../../xschem/ardlam_adapt.spice
.include ../../xschem/ardlam_buffer.spice
.include ../../xschem/ardlam_bias.spice
.include ../../../spice/ardlam_tile.spice
.include ../../../benches/include/ardlam_bench.spice
.include ../../../benches/include/ardlam_fixture.spice

.param ibg=100p vmset=0.2

vdd VDD 0 {vdd}
xtile VDDT 0 PD0 PD1 PD2 PD3 VU VM IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 ardlam_tile
xfix VDD VDDT PD0 PD1 PD2 PD3 VU IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 bench_fixture ibg={ibg}
iph0 PD0 0 {ibg}

* VM as the driver would hold it, through the bias line
vset vmg 0 {vmset}
rline vmg VM 10k
cline VM 0 1p

.control
set num_threads=1
optran 1 1 1 300u 1 0

* 2.05 sigma of Q1's threshold, 2.2 mV um over the root of 0.15 um x 0.2 um
let offset_v = 2.05 * 2.2e-3 / sqrt(0.15 * 0.2)
let ut = 1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19

echo "corner bg_a dvt_mv vm_mv vb_mv v1_mv v1_vpl_mv ga_pa q1_ids_fa q1_junction_fa q1_gate_fa q5_gate_fa pair_pa adapted" > window.txt
foreach bg 100p 1n
  alterparam ibg = $bg
  foreach sign -1 0 1
    let dvt = $sign * offset_v
    foreach vm 0 0.02 0.04 0.06 0.08 0.1 0.12 0.14 0.16 0.18 0.2 0.22 0.24 0.26 0.28 0.3 0.32 0.34 0.36 0.38 0.4 0.42 0.44 0.46 0.48 0.5 0.52 0.54 0.56 0.58 0.6
      alterparam vmset = $vm
      reset
      alter @n.xtile.xpix0.xadapt.xm1.nsg13_lv_pmos[delvto] = $&dvt
      op
      let v1 = v(xtile.xpix0.v1)
      let offset = v1 - v(xtile.xpix0.vpl)
      let ga = @n.xtile.xpix0.xadapt.xm1.nsg13_lv_pmos[gds] * ut
      let ids = @n.xtile.xpix0.xadapt.xm1.nsg13_lv_pmos[ids]
      let junction = @n.xtile.xpix0.xadapt.xm1.nsg13_lv_pmos[ijd]
      let gate = @n.xtile.xpix0.xadapt.xm1.nsg13_lv_pmos[igd]
      let q5 = @n.xtile.xpix0.xfront.xm5.nsg13_hv_nmos[igs] + @n.xtile.xpix0.xfront.xm5.nsg13_hv_nmos[igd] + @n.xtile.xpix0.xfront.xm5.nsg13_hv_nmos[igb]
      let pair = @n.xtile.xpix0.xadapt.xm4.nsg13_lv_nmos[ids]
      let dvt_mv = 1e3 * dvt
      let vm_mv = 1e3 * v(vm)
      let vb_mv = 1e3 * v(xtile.xpix0.xadapt.vb)
      let v1_mv = 1e3 * v1
      let offset_mv = 1e3 * offset
      let ga_pa = 1e12 * ga
      let ids_fa = 1e15 * ids
      let junction_fa = 1e15 * junction
      let gate_fa = 1e15 * gate
      let q5_fa = 1e15 * q5
      let pair_pa = 1e12 * pair
      set adapted = 1
      if abs(offset) gt 0.03
        set adapted = 0
      end
      echo "$corner $bg $&dvt_mv $&vm_mv $&vb_mv $&v1_mv $&offset_mv $&ga_pa $&ids_fa $&junction_fa $&gate_fa $&q5_fa $&pair_pa $adapted" >> window.txt
    end
  end
end
.endc
.end

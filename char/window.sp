* ardlam window: Q1's current against the VM setting, with every current on VPL

.include corner.spice
.include ../../xschem/ardlam_front.spice
.include ../../xschem/ardlam_divider.spice
.include ../../xschem/ardlam_adapt.spice
.include ../../xschem/ardlam_buffer.spice
.include ../../xschem/ardlam_bias.spice
.include ../../../spice/ardlam_tile.spice
.include ../../../benches/include/ardlam_bench.spice
.include ../../../benches/include/ardlam_fixture.spice

.param ibg=100p vmset={im_mid}

vdd VDD 0 {vdd}
xtile VDDT 0 PD0 PD1 PD2 PD3 VU VM IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 ardlam_tile
xfix VDD VDDT PD0 PD1 PD2 PD3 VU IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3 bench_fixture ibg={ibg}
xvm VDD 0 VM bench_vm im={vmset}
iph0 PD0 0 {ibg}

.control
set num_threads=1
optran 1 1 1 300u 1 0

* 2.05 sigma of Q1's threshold, 2.2 mV um over the root of 0.15 um x 0.2 um
let offset_v = 2.05 * 2.2e-3 / sqrt(0.15 * 0.2)
let ut = 1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19

echo "corner bg_a dvt_mv im_ua vm_mv vb_mv v1_mv v1_vpl_mv ga_pa q1_ids_fa q1_junction_fa q1_gate_fa q5_gate_fa adapted" > window.txt
foreach bg 100p 1n
  alterparam ibg = $bg
  foreach sign -1 0 1
    let dvt = $sign * offset_v
    foreach im 0.1u 0.2u 0.3u 0.5u 1u 1.55u 2u 3u 5u 7u 8u 9u 12u 15u 20u
      alterparam vmset = $im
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
      let dvt_mv = 1e3 * dvt
      let im_ua = 1e6 * $im
      let vm_mv = 1e3 * v(vm)
      let vb_mv = 1e3 * v(xtile.xpix0.xadapt.vb)
      let v1_mv = 1e3 * v1
      let offset_mv = 1e3 * offset
      let ga_pa = 1e12 * ga
      let ids_fa = 1e15 * ids
      let junction_fa = 1e15 * junction
      let gate_fa = 1e15 * gate
      let q5_fa = 1e15 * q5
      set adapted = 1
      if abs(offset) gt 0.03
        set adapted = 0
      end
      echo "$corner $bg $&dvt_mv $&im_ua $&vm_mv $&vb_mv $&v1_mv $&offset_mv $&ga_pa $&ids_fa $&junction_fa $&gate_fa $&q5_fa $adapted" >> window.txt
    end
  end
end
.endc
.end

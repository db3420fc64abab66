* ardlam adapt: one-decade step centred on 1 nA and its return

.include spice/ardlam_tile.spice
.include benches/include/ardlam_bench.spice
.include benches/include/ardlam_fixture.spice

.param ibg=316.2p ratio=10 tstep=1m vmset={im_mid}

vdd VDD 0 {vdd}
xfix VDD PD0 OUT0 VM bench_fixture ibg={ibg}
xvm VDD 0 VM bench_vm im={vmset}

* measured photodiode: the neighbours stay at the starting background
iph0 PD0 0 PWL(0 {ibg} {tstep} {ibg} {tstep+10u} {ibg*ratio})

.control
set wr_singlescale
set wr_vecnames
echo "t_up 1e-3" > adapt_meta.txt
echo "t_down 1e-3" >> adapt_meta.txt

foreach setting slow mid fast
* up: adapted at 316 pA, then 3.16 nA
  alterparam vmset = im_{$setting}
  alterparam ibg = 316.2p
  alterparam ratio = 10
  reset
  tran 20u 300m
  let v1 = v(xfix.xtile.xpix0.v1)
  let vb = v(xfix.xtile.xpix0.xadapt.vb)
  let out = v(out0)
  wrdata adapt_{$setting}_up.txt v1 vb out

* down: adapted at 3.16 nA, then 316 pA
  alterparam ibg = 3.162n
  alterparam ratio = 0.1
  reset
  tran 20u 300m
  let v1 = v(xfix.xtile.xpix0.v1)
  let vb = v(xfix.xtile.xpix0.xadapt.vb)
  let out = v(out0)
  wrdata adapt_{$setting}_down.txt v1 vb out
end
.endc
.end

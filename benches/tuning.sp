* ardlam tuning: contrast-0.15 step at 1 nA at both ends of the VM range

.include spice/ardlam_tile.spice
.include benches/include/ardlam_bench.spice
.include benches/include/ardlam_fixture.spice

.param ibg=1n ratio=1.15 tstep=1m vmset={im_slow}

vdd VDD 0 {vdd}
xfix VDD PD0 OUT0 VM bench_fixture ibg={ibg}
xvm VDD 0 VM bench_vm im={vmset}

iph0 PD0 0 PWL(0 {ibg} {tstep} {ibg} {tstep+10u} {ibg*ratio})

.control
set wr_singlescale
set wr_vecnames
echo "t_step 1e-3" > tuning_meta.txt

tran 20u 300m
let v1 = v(xfix.xtile.xpix0.v1)
let out = v(out0)
wrdata tuning_slow.txt v1 out

alterparam vmset = im_fast
reset
tran 20u 300m
let v1 = v(xfix.xtile.xpix0.v1)
let out = v(out0)
wrdata tuning_fast.txt v1 out
.endc
.end

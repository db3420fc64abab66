* ardlam function: contrast-0.15 steps at 1 nA

.include spice/ardlam_tile.spice
.include benches/include/ardlam_bench.spice
.include benches/include/ardlam_fixture.spice

.param ibg=1n ratio=1.15 tstep=100u vmset={im_mid}

vdd VDD 0 {vdd}
xfix VDD PD0 OUT0 VM bench_fixture ibg={ibg}
xvm VDD 0 VM bench_vm im={vmset}

* measured photodiode: step with 10 us linear edges from the adapted state
iph0 PD0 0 PWL(0 {ibg} {tstep} {ibg} {tstep+10u} {ibg*ratio})

.control
tran 1u 2m
meas tran out_pre find v(out0) at=100u
meas tran out_max max v(out0) from=100u
let up_mv = 1000*(out_max - out_pre)
set up = $&up_mv

alterparam ratio = 0.8695652174
reset
tran 1u 2m
meas tran out_pre find v(out0) at=100u
meas tran out_min min v(out0) from=100u
let down_mv = 1000*(out_pre - out_min)
let up_mv = $up
let peak_mv = up_mv
if down_mv lt up_mv
  let peak_mv = down_mv
end
echo "up_mv = $&up_mv"
echo "down_mv = $&down_mv"
echo "peak_mv = $&peak_mv"
.endc
.end

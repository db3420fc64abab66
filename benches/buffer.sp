* ardlam buffer: column follower and its bias mirror, with the column load

.param level=0.59

vdd VDD 0 {vdd}
vsense VDD VDDB 0
xbuf VDDB 0 V1 OUT VBN ardlam_buffer
xbias 0 IREF VBN ardlam_bias
iref VDD IREF 50n
cout OUT 0 500f

* V1 at its adapted level at 1 nA, through the amplifier's output resistance
rv1 V1S V1 1meg
vv1 V1S 0 {level}

.control
tran 0.1u 20u
meas tran current_a avg i(vsense) from=10u to=20u
meas tran out_v find v(out) at=20u
let current_na = 1e9*current_a
echo "current_na = $&current_na"
echo "out_v = $&out_v"
.endc
.end

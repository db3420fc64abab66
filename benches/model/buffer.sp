* ardlam model: column follower's gain, offset and pole into 500 fF

.include model_cells.inc

vdd VDD 0 {vdd}
xbuf VDD 0 V1 OUT VBN ardlam_buffer
xbias 0 IREF VBN ardlam_bias
iref VDD IREF 50n
cout OUT 0 500f
v1 V1 0 dc 0.6 ac 1

.control
set wr_singlescale
set wr_vecnames
dc v1 0.3 0.9 10m
let out = v(out)
wrdata buffer_dc.txt out
op
ac dec 40 1k 100meg
let mag_db = db(v(out))
wrdata buffer_ac.txt mag_db
.endc
.end

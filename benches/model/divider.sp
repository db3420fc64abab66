* ardlam model: divider capacitances C1 and C1 + Cd from the AC current into VPL

.include model_cells.inc

xdiv V1 VPL 0 ardlam_divider
v1 V1 0 dc {vdd/2} ac 1
vpl VPL 0 dc {vdd/2} ac 0

.control
ac lin 1 1k 1k
let c1 = imag(i(vpl)) / (2*pi*1e3)
echo "c1 $&c1" > divider.txt
alter v1 ac=0
alter vpl ac=1
ac lin 1 1k 1k
let ct = -imag(i(vpl)) / (2*pi*1e3)
echo "ct $&ct" >> divider.txt
.endc
.end

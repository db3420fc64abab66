* ardlam kappa: subthreshold gate coupling of the adaptive element's devices at typical

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 27
.option gmin=1e-15

* Q1: lv pMOS, source at the adapted V1, n-well on VDD, drain 0.2 V lower
vdd1 well1 0 1.2
vs1 s1 0 0.55
vd1 d1 0 0.35
vg1 g1 0 0.4
xq1 d1 g1 s1 well1 sg13_lv_pmos w=0.15u l=0.2u ng=1 m=1

* Q4: lv nMOS follower, source at VB, drain on VDD
vd4 d4 0 1.2
vs4 s4 0 0.45
vg4 g4 0 0.6
xq4 d4 g4 s4 0 sg13_lv_nmos w=0.15u l=16u ng=1 m=1

* Q3: hv nMOS diode load, source at mid VM
vd3 d3 0 0.6
vs3 s3 0 0.02
vg3 g3 0 0.4
xq3 d3 g3 s3 0 sg13_hv_nmos w=2u l=1u ng=1 m=1

* Q5: hv nMOS feedback, source at PD
vd5 d5 0 1.2
vs5 s5 0 0.14
vg5 g5 0 0.6
xq5 d5 g5 s5 0 sg13_hv_nmos w=2.25u l=3u ng=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vg1 -0.3 0.9 2m
let vgs = v(g1) - v(s1)
let id = i(vd1)
wrdata kappa_q1.txt vgs id

dc vg4 0 1.2 2m
let vgs = v(g4) - v(s4)
let id = i(vd4)
wrdata kappa_q4.txt vgs id

dc vg3 0 1.2 2m
let vgs = v(g3) - v(s3)
let id = i(vd3)
wrdata kappa_q3.txt vgs id

dc vg5 0 1.2 2m
let vgs = v(g5) - v(s5)
let id = i(vd5)
wrdata kappa_q5.txt vgs id
.endc
.end

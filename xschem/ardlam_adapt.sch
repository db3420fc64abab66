v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1 (Q1) 0.15u/0.2u: narrowest width, because its drain junction and gate overlap on VPL leak in proportion to W; short, so it carries picoamperes with VB only 0.1 to 0.15 V below V1} -400 -290 0 0 0.2 0.2 {}
T {M4 (Q4) 0.15u/16u: follower from V1, long enough to hold the pair near 1 nA at mid VM while VB still follows fast falls of V1} -400 -270 0 0 0.2 0.2 {}
T {M3 (Q3) lv 0.5u/8u: diode-connected load to VM; the thin-oxide threshold drops about 0.2 V less than an hv Q3, so VM sits 0.1 to 0.41 V over every corner and setting; longer and narrower loses the weakest corner's fast setting, wider lets VB sit on VM at ff and 70 C at the slow setting} -400 -250 0 0 0.2 0.2 {}
T {dVB/dV1 = kappa4/(1+kappa3), 0.43 to 0.47 (0.26 at ff, 70 C and the slow setting); VM sinks the pair's current (about 1 nA at the middle setting) and must be a low-impedance bias between 0.1 V and VDD - 0.3 V} -400 -230 0 0 0.2 0.2 {}
T {CC 8u x 8u MIM (about 100 fF), top plate on VB: after a step down M4 and M3 are both off, so CC carries V1's fall onto VB and Q1 turns on hard} -400 -210 0 0 0.2 0.2 {}
C {iopin.sym} -380 -150 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -130 0 0 {name=p2 lab=VSS}
C {iopin.sym} -380 -110 0 0 {name=p3 lab=V1}
C {iopin.sym} -380 -90 0 0 {name=p4 lab=VPL}
C {iopin.sym} -380 -70 0 0 {name=p5 lab=VM}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=V1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VB}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=VPL}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M4 l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=V1}
C {lab_pin.sym} 220 -100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -70 0 1 {name=l8 lab=VB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M3 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=VB}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=VB}
C {lab_pin.sym} 220 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 30 0 1 {name=l12 lab=VM}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CC model=cap_cmim w=8e-6 l=8e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 400 -30 0 0 {name=l13 lab=VB}
C {lab_pin.sym} 400 30 0 0 {name=l14 lab=V1}

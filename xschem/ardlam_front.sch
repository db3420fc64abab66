v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q2: wide so PD sits low and gm2 is high at 40 nA} -400 -250 0 0 0.2 0.2 {}
T {Q6: long for output resistance, keeps the gain above 60} -400 -230 0 0 0.2 0.2 {}
T {Q5: thick oxide, no gate current onto VPL; 2 um long for a low threshold} -400 -210 0 0 0.2 0.2 {}
C {iopin.sym} -380 -150 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -130 0 0 {name=p2 lab=VSS}
C {iopin.sym} -380 -110 0 0 {name=p3 lab=PD}
C {iopin.sym} -380 -90 0 0 {name=p4 lab=V1}
C {iopin.sym} -380 -70 0 0 {name=p5 lab=VPL}
C {iopin.sym} -380 -50 0 0 {name=p6 lab=VU}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=VU}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=V1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=V1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -50 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -50 0 0 {name=l10 lab=VPL}
C {lab_pin.sym} 220 -50 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -20 0 1 {name=l12 lab=PD}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1: follower, short and wide so its gate adds little to V1} -400 -250 0 0 0.2 0.2 {}
T {M2: sink, the size of the reference diode for a 1:1 mirror} -400 -230 0 0 0.2 0.2 {}
C {iopin.sym} -380 -150 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -130 0 0 {name=p2 lab=VSS}
C {iopin.sym} -380 -110 0 0 {name=p3 lab=V1}
C {iopin.sym} -380 -90 0 0 {name=p4 lab=OUT}
C {iopin.sym} -380 -70 0 0 {name=p5 lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=V1}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}

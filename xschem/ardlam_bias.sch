v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1: reference diode, long so the 1:1 mirror holds at 50 nA} -400 -250 0 0 0.2 0.2 {}
T {R1: about 2 kOhm of rppd, keeps VBN a net of its own and filters the sink gate} -400 -230 0 0 0.2 0.2 {}
C {iopin.sym} -380 -150 0 0 {name=p1 lab=VSS}
C {iopin.sym} -380 -130 0 0 {name=p2 lab=IREF}
C {iopin.sym} -380 -110 0 0 {name=p3 lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 150 0 0 0 {name=R1 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -30 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} 150 30 0 0 {name=l6 lab=VBN}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q2 4u/12u: its output resistance sets the gain, 36 at 1 um and 65 at 12 um (tt, 100 pA); 4 um wide keeps PD near 0.14 V} -400 -270 0 0 0.2 0.2 {}
T {Q6 1u/2u: same size as the bench_vu diode, so it carries the 40 nA VU bench current; its output resistance is 10x Q2's} -400 -250 0 0 0.2 0.2 {}
T {Q5 2.25u/3u: thick oxide, no gate current onto VPL; 6.75 um^2 of gate keeps VPL's TopMetal1 plates at an antenna ratio of 177 (rule 200); W/L of 0.75 gives the gate-source drop of a 2u/2u device within 1 mV, since the hv threshold falls with length} -400 -230 0 0 0.2 0.2 {}
T {VU: 40 nA into bench_vu, 30 to 60 nA is the phase-margin budget} -400 -210 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=12u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=V1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -50 0 0 {name=M5 l=3u w=2.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -50 0 0 {name=l10 lab=VPL}
C {lab_pin.sym} 220 -50 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -20 0 1 {name=l12 lab=PD}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {25 cap_cmim units of 7 um x 7 um (about 75 fF each) in one 5-by-5 array} -400 -300 0 0 0.2 0.2 {}
T {C1 is two units and Cd the other 23, so the midband gain is 25/2 = 12.5 by ratio} -400 -280 0 0 0.2 0.2 {}
T {VPL is on every top plate because the bottom plate carries the larger substrate parasitic} -400 -260 0 0 0.2 0.2 {}
T {Each unit is its own instance with mm_ok=1 so that every unit draws its own mismatch} -400 -240 0 0 0.2 0.2 {}
C {iopin.sym} -380 -150 0 0 {name=p1 lab=V1}
C {iopin.sym} -380 -130 0 0 {name=p2 lab=VPL}
C {iopin.sym} -380 -110 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1a model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 0 -30 0 0 {name=lc1t1 lab=VPL}
C {lab_pin.sym} 0 30 0 0 {name=lc1b1 lab=V1}
C {sg13g2_pr/cap_cmim.sym} 80 0 0 0 {name=C1b model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 80 -30 0 0 {name=lc1t2 lab=VPL}
C {lab_pin.sym} 80 30 0 0 {name=lc1b2 lab=V1}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CD1 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 0 170 0 0 {name=lcdt1 lab=VPL}
C {lab_pin.sym} 0 230 0 0 {name=lcdb1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 80 200 0 0 {name=CD2 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 80 170 0 0 {name=lcdt2 lab=VPL}
C {lab_pin.sym} 80 230 0 0 {name=lcdb2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 200 0 0 {name=CD3 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 160 170 0 0 {name=lcdt3 lab=VPL}
C {lab_pin.sym} 160 230 0 0 {name=lcdb3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 200 0 0 {name=CD4 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 240 170 0 0 {name=lcdt4 lab=VPL}
C {lab_pin.sym} 240 230 0 0 {name=lcdb4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 200 0 0 {name=CD5 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 320 170 0 0 {name=lcdt5 lab=VPL}
C {lab_pin.sym} 320 230 0 0 {name=lcdb5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CD6 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 400 170 0 0 {name=lcdt6 lab=VPL}
C {lab_pin.sym} 400 230 0 0 {name=lcdb6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 200 0 0 {name=CD7 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 480 170 0 0 {name=lcdt7 lab=VPL}
C {lab_pin.sym} 480 230 0 0 {name=lcdb7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 560 200 0 0 {name=CD8 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 560 170 0 0 {name=lcdt8 lab=VPL}
C {lab_pin.sym} 560 230 0 0 {name=lcdb8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 200 0 0 {name=CD9 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 640 170 0 0 {name=lcdt9 lab=VPL}
C {lab_pin.sym} 640 230 0 0 {name=lcdb9 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 200 0 0 {name=CD10 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 720 170 0 0 {name=lcdt10 lab=VPL}
C {lab_pin.sym} 720 230 0 0 {name=lcdb10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CD11 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 800 170 0 0 {name=lcdt11 lab=VPL}
C {lab_pin.sym} 800 230 0 0 {name=lcdb11 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 880 200 0 0 {name=CD12 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 880 170 0 0 {name=lcdt12 lab=VPL}
C {lab_pin.sym} 880 230 0 0 {name=lcdb12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 200 0 0 {name=CD13 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 960 170 0 0 {name=lcdt13 lab=VPL}
C {lab_pin.sym} 960 230 0 0 {name=lcdb13 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=CD14 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 1040 170 0 0 {name=lcdt14 lab=VPL}
C {lab_pin.sym} 1040 230 0 0 {name=lcdb14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1120 200 0 0 {name=CD15 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 1120 170 0 0 {name=lcdt15 lab=VPL}
C {lab_pin.sym} 1120 230 0 0 {name=lcdb15 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CD16 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 1200 170 0 0 {name=lcdt16 lab=VPL}
C {lab_pin.sym} 1200 230 0 0 {name=lcdb16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 200 0 0 {name=CD17 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 1280 170 0 0 {name=lcdt17 lab=VPL}
C {lab_pin.sym} 1280 230 0 0 {name=lcdb17 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1360 200 0 0 {name=CD18 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 1360 170 0 0 {name=lcdt18 lab=VPL}
C {lab_pin.sym} 1360 230 0 0 {name=lcdb18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1440 200 0 0 {name=CD19 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 1440 170 0 0 {name=lcdt19 lab=VPL}
C {lab_pin.sym} 1440 230 0 0 {name=lcdb19 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1520 200 0 0 {name=CD20 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 1520 170 0 0 {name=lcdt20 lab=VPL}
C {lab_pin.sym} 1520 230 0 0 {name=lcdb20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=CD21 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 1600 170 0 0 {name=lcdt21 lab=VPL}
C {lab_pin.sym} 1600 230 0 0 {name=lcdb21 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1680 200 0 0 {name=CD22 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 1680 170 0 0 {name=lcdt22 lab=VPL}
C {lab_pin.sym} 1680 230 0 0 {name=lcdb22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1760 200 0 0 {name=CD23 model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 1760 170 0 0 {name=lcdt23 lab=VPL}
C {lab_pin.sym} 1760 230 0 0 {name=lcdb23 lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M6R, M2R, M5R: the front end's sizes (1u/2u, 4u/12u, hv 2.25u/3u); M5R's gate on V1R, as in an adapted pixel, and IPHREF is its photodiode node} -400 -700 0 0 0.2 0.2 {}
T {CF 10u x 10u MIM (about 150 fF) from V1R to IPHREF: without it the replica's local loop, at the full loop gain of Q5 on V1, overshoots a step by 18 %} -400 -680 0 0 0.2 0.2 {}
T {M4R 0.15u/16u and M3R lv 0.5u/8u: the adaptive element's pair; M3R's source is on VM itself, so the replica sees the line the array sees} -400 -660 0 0 0.2 0.2 {}
T {Q1R1 to Q1R32 0.15u/0.2u: Q1's size, 32 instances so that one Q1's mismatch moves the array by 1/sqrt(32); their drains sit about 0.26 V below V1R} -400 -640 0 0 0.2 0.2 {}
T {MD, MN hv 1u/2u and MPD, MPO hv 1u/4u: the replica current reaches X through two 1:1 mirrors; thick oxide keeps both diodes in saturation, where a thin-oxide pMOS diode sat 40 mV below VDD at ff and 70 C and its mirror gave 1.5 times its input} -400 -620 0 0 0.2 0.2 {}
T {MI hv 1u/2u m=32, MK hv 1u/3.5u and MKT hv 0.3u/0.45u m=2: X is discharged by about 1.8 IM/32 at tt; IM is a few to tens of nA, so the 1 pF on the IM pin charges within 0.3 ms at start-up}
T {MKT is short and narrow, so its threshold falls faster with temperature and the fast process than MI's: the share of IM that reaches X rises 2.2 to 2.5 times from tt to ff and 70 C, and falls to 0.57 at ss and 0 C, which keeps Q1 ahead of its drain leakage at 70 C} -400 -600 0 0 0.2 0.2 {}
T {CX 10u x 10u MIM (about 150 fF): the servo's integrator, crossing over at about 1.4 kHz (slow setting) to 20 kHz (fast), fast enough to start within 1 ms; 9u or 13u gave a larger VM excursion in the whole-array step at ff_hot} -400 -580 0 0 0.2 0.2 {}
T {MT 1u/2u m=8 on VU: 320 nA of tail, for the slew and gm that hold VM within 5 mV of a whole-array step} -400 -560 0 0 0.2 0.2 {}
T {MA, MB 1u/0.5u, wells on their sources: pMOS input pair for VM and X down to 0.1 V; small, because MB's gate current loads X (a 4u/1u pair moved VM by 0.93 mV under 5 uA at ff_hot, slow setting), and the servo removes the pair's offset} -400 -540 0 0 0.2 0.2 {}
T {ML, MLO 1u/4u: mirror load; G stays above 0.1 V at ff_hot because the sink is narrow} -400 -520 0 0 0.2 0.2 {}
T {MS 3u/0.5u: sink of the array's pair current, 0 to 16 uA; narrow, so G sits above 0.13 V at ff_hot light load and the OTA keeps its gain, and short, so its gate loads G little} -400 -500 0 0 0.2 0.2 {}
T {MU 1u/2u m=14 on VU: 560 nA standing pull-up into VM, so the sink keeps its gm at light load and the loop its margin on the 4 pF line} -400 -480 0 0 0.2 0.2 {}
T {CC 13u x 13u MIM (about 250 fF) and RZ about 540 kOhm of rhigh: Miller compensation from G to VM, with RZ's zero under the VM pole of the 4 pF line at light load} -400 -460 0 0 0.2 0.2 {}
T {CD 20u x 20u MIM (about 600 fF, 400 um2) on VM: holds the tile-alone crossover near 8 MHz at ss_cold, where it reached 27 MHz and 44 degrees without it} -400 -440 0 0 0.2 0.2 {}
C {iopin.sym} -380 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -380 -360 0 0 {name=p3 lab=IM}
C {iopin.sym} -380 -340 0 0 {name=p4 lab=IPHREF}
C {iopin.sym} -380 -320 0 0 {name=p5 lab=VU}
C {iopin.sym} -380 -300 0 0 {name=p6 lab=VM}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M6R l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VU}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=V1R}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2R l=12u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=V1R}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IPHREF}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 30 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M5R l=3u w=2.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=V1R}
C {lab_pin.sym} 420 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=IPHREF}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CF model=cap_cmim w=10e-6 l=10e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=V1R}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=IPHREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M4R l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=V1R}
C {lab_pin.sym} 820 0 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 820 30 0 1 {name=l18 lab=VBR}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3R l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 lab=VBR}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=VBR}
C {lab_pin.sym} 1020 0 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1020 30 0 1 {name=l22 lab=VM}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Q1R1 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=V1R}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=VBR}
C {lab_pin.sym} 1220 0 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l26 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Q1R2 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l27 lab=V1R}
C {lab_pin.sym} 1380 0 0 0 {name=l28 lab=VBR}
C {lab_pin.sym} 1420 0 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1420 30 0 1 {name=l30 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=Q1R3 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l31 lab=V1R}
C {lab_pin.sym} -20 150 0 0 {name=l32 lab=VBR}
C {lab_pin.sym} 20 150 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 20 180 0 1 {name=l34 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=Q1R4 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l35 lab=V1R}
C {lab_pin.sym} 180 150 0 0 {name=l36 lab=VBR}
C {lab_pin.sym} 220 150 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 220 180 0 1 {name=l38 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=Q1R5 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l39 lab=V1R}
C {lab_pin.sym} 380 150 0 0 {name=l40 lab=VBR}
C {lab_pin.sym} 420 150 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 420 180 0 1 {name=l42 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=Q1R6 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l43 lab=V1R}
C {lab_pin.sym} 580 150 0 0 {name=l44 lab=VBR}
C {lab_pin.sym} 620 150 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 620 180 0 1 {name=l46 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=Q1R7 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l47 lab=V1R}
C {lab_pin.sym} 780 150 0 0 {name=l48 lab=VBR}
C {lab_pin.sym} 820 150 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 820 180 0 1 {name=l50 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=Q1R8 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l51 lab=V1R}
C {lab_pin.sym} 980 150 0 0 {name=l52 lab=VBR}
C {lab_pin.sym} 1020 150 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1020 180 0 1 {name=l54 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=Q1R9 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l55 lab=V1R}
C {lab_pin.sym} 1180 150 0 0 {name=l56 lab=VBR}
C {lab_pin.sym} 1220 150 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1220 180 0 1 {name=l58 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 150 0 0 {name=Q1R10 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l59 lab=V1R}
C {lab_pin.sym} 1380 150 0 0 {name=l60 lab=VBR}
C {lab_pin.sym} 1420 150 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1420 180 0 1 {name=l62 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Q1R11 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l63 lab=V1R}
C {lab_pin.sym} -20 300 0 0 {name=l64 lab=VBR}
C {lab_pin.sym} 20 300 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l66 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=Q1R12 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l67 lab=V1R}
C {lab_pin.sym} 180 300 0 0 {name=l68 lab=VBR}
C {lab_pin.sym} 220 300 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 220 330 0 1 {name=l70 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Q1R13 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l71 lab=V1R}
C {lab_pin.sym} 380 300 0 0 {name=l72 lab=VBR}
C {lab_pin.sym} 420 300 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 420 330 0 1 {name=l74 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=Q1R14 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l75 lab=V1R}
C {lab_pin.sym} 580 300 0 0 {name=l76 lab=VBR}
C {lab_pin.sym} 620 300 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 620 330 0 1 {name=l78 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=Q1R15 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l79 lab=V1R}
C {lab_pin.sym} 780 300 0 0 {name=l80 lab=VBR}
C {lab_pin.sym} 820 300 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 820 330 0 1 {name=l82 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=Q1R16 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l83 lab=V1R}
C {lab_pin.sym} 980 300 0 0 {name=l84 lab=VBR}
C {lab_pin.sym} 1020 300 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1020 330 0 1 {name=l86 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=Q1R17 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l87 lab=V1R}
C {lab_pin.sym} 1180 300 0 0 {name=l88 lab=VBR}
C {lab_pin.sym} 1220 300 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1220 330 0 1 {name=l90 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=Q1R18 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l91 lab=V1R}
C {lab_pin.sym} 1380 300 0 0 {name=l92 lab=VBR}
C {lab_pin.sym} 1420 300 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1420 330 0 1 {name=l94 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=Q1R19 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l95 lab=V1R}
C {lab_pin.sym} -20 450 0 0 {name=l96 lab=VBR}
C {lab_pin.sym} 20 450 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 20 480 0 1 {name=l98 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=Q1R20 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l99 lab=V1R}
C {lab_pin.sym} 180 450 0 0 {name=l100 lab=VBR}
C {lab_pin.sym} 220 450 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 220 480 0 1 {name=l102 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=Q1R21 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l103 lab=V1R}
C {lab_pin.sym} 380 450 0 0 {name=l104 lab=VBR}
C {lab_pin.sym} 420 450 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 420 480 0 1 {name=l106 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=Q1R22 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l107 lab=V1R}
C {lab_pin.sym} 580 450 0 0 {name=l108 lab=VBR}
C {lab_pin.sym} 620 450 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 620 480 0 1 {name=l110 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=Q1R23 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l111 lab=V1R}
C {lab_pin.sym} 780 450 0 0 {name=l112 lab=VBR}
C {lab_pin.sym} 820 450 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 820 480 0 1 {name=l114 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=Q1R24 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l115 lab=V1R}
C {lab_pin.sym} 980 450 0 0 {name=l116 lab=VBR}
C {lab_pin.sym} 1020 450 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1020 480 0 1 {name=l118 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 450 0 0 {name=Q1R25 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 1 {name=l119 lab=V1R}
C {lab_pin.sym} 1180 450 0 0 {name=l120 lab=VBR}
C {lab_pin.sym} 1220 450 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1220 480 0 1 {name=l122 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 450 0 0 {name=Q1R26 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 420 0 1 {name=l123 lab=V1R}
C {lab_pin.sym} 1380 450 0 0 {name=l124 lab=VBR}
C {lab_pin.sym} 1420 450 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1420 480 0 1 {name=l126 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Q1R27 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l127 lab=V1R}
C {lab_pin.sym} -20 600 0 0 {name=l128 lab=VBR}
C {lab_pin.sym} 20 600 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l130 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Q1R28 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l131 lab=V1R}
C {lab_pin.sym} 180 600 0 0 {name=l132 lab=VBR}
C {lab_pin.sym} 220 600 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 220 630 0 1 {name=l134 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=Q1R29 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l135 lab=V1R}
C {lab_pin.sym} 380 600 0 0 {name=l136 lab=VBR}
C {lab_pin.sym} 420 600 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 420 630 0 1 {name=l138 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Q1R30 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l139 lab=V1R}
C {lab_pin.sym} 580 600 0 0 {name=l140 lab=VBR}
C {lab_pin.sym} 620 600 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 620 630 0 1 {name=l142 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=Q1R31 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l143 lab=V1R}
C {lab_pin.sym} 780 600 0 0 {name=l144 lab=VBR}
C {lab_pin.sym} 820 600 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 820 630 0 1 {name=l146 lab=DR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=Q1R32 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l147 lab=V1R}
C {lab_pin.sym} 980 600 0 0 {name=l148 lab=VBR}
C {lab_pin.sym} 1020 600 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1020 630 0 1 {name=l150 lab=DR}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l151 lab=DR}
C {lab_pin.sym} 1180 600 0 0 {name=l152 lab=DR}
C {lab_pin.sym} 1220 600 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1220 630 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l155 lab=PR}
C {lab_pin.sym} 1380 600 0 0 {name=l156 lab=DR}
C {lab_pin.sym} 1420 600 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 1420 630 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MPD l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} -20 750 0 0 {name=l160 lab=PR}
C {lab_pin.sym} 20 750 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l162 lab=PR}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 750 0 0 {name=MPO l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 720 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 180 750 0 0 {name=l164 lab=PR}
C {lab_pin.sym} 220 750 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 220 780 0 1 {name=l166 lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 750 0 0 {name=MI l=2u w=1u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l167 lab=IM}
C {lab_pin.sym} 380 750 0 0 {name=l168 lab=IM}
C {lab_pin.sym} 420 750 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 420 780 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 750 0 0 {name=MK l=3.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l171 lab=X}
C {lab_pin.sym} 580 750 0 0 {name=l172 lab=IM}
C {lab_pin.sym} 620 750 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 620 780 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 750 0 0 {name=CX model=cap_cmim w=10e-6 l=10e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 800 720 0 0 {name=l175 lab=X}
C {lab_pin.sym} 800 780 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=MT l=2u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 980 750 0 0 {name=l178 lab=VU}
C {lab_pin.sym} 1020 750 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 1020 780 0 1 {name=l180 lab=T}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=MA l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l181 lab=T}
C {lab_pin.sym} 1180 750 0 0 {name=l182 lab=VM}
C {lab_pin.sym} 1220 750 0 1 {name=l183 lab=T}
C {lab_pin.sym} 1220 780 0 1 {name=l184 lab=NA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 750 0 0 {name=MB l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 720 0 1 {name=l185 lab=T}
C {lab_pin.sym} 1380 750 0 0 {name=l186 lab=X}
C {lab_pin.sym} 1420 750 0 1 {name=l187 lab=T}
C {lab_pin.sym} 1420 780 0 1 {name=l188 lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=ML l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l189 lab=NA}
C {lab_pin.sym} -20 900 0 0 {name=l190 lab=NA}
C {lab_pin.sym} 20 900 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 20 930 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MLO l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l193 lab=G}
C {lab_pin.sym} 180 900 0 0 {name=l194 lab=NA}
C {lab_pin.sym} 220 900 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 220 930 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MS l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l197 lab=VM}
C {lab_pin.sym} 380 900 0 0 {name=l198 lab=G}
C {lab_pin.sym} 420 900 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 420 930 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MU l=2u w=1u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 580 900 0 0 {name=l202 lab=VU}
C {lab_pin.sym} 620 900 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 620 930 0 1 {name=l204 lab=VM}
C {sg13g2_pr/rhigh.sym} 800 900 0 0 {name=RZ w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=2 m=1}
C {lab_pin.sym} 800 870 0 0 {name=l205 lab=G}
C {lab_pin.sym} 800 930 0 0 {name=l206 lab=GZ}
C {sg13g2_pr/cap_cmim.sym} 1000 900 0 0 {name=CC model=cap_cmim w=13e-6 l=13e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 1000 870 0 0 {name=l207 lab=GZ}
C {lab_pin.sym} 1000 930 0 0 {name=l208 lab=VM}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=CD model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1"}
C {lab_pin.sym} 1200 870 0 0 {name=l209 lab=VM}
C {lab_pin.sym} 1200 930 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 900 0 0 {name=MKT l=0.45u w=0.3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l211 lab=X}
C {lab_pin.sym} 1380 900 0 0 {name=l212 lab=IM}
C {lab_pin.sym} 1420 900 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 1420 930 0 1 {name=l214 lab=VSS}

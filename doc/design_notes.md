# Design notes

These notes record how the pixel was sized, every design failure met on the way with its cause and fix, and each attempt at a limit that is still missed. Superseded designs and readings of the rows are kept in doc/design_history.md. Since the tile was drawn, `signoff sim signoff/ardlam.toml BENCH --corner CORNER --samples 0` after `make all` simulates the extracted tile, and figures from it say so. The front end's sizing and the first cut's sections were run on the schematic (xschem netlists of the five leaf cells with the estimated wire loads that the pixel then carried), and say so too. The figures of the whole pixel at the end come from `signoff run signoff/ardlam.toml` on the extracted tile.

## Front end

The front end is a common-source amplifier with a feedback transistor. Q2 (lv nMOS) takes PD on its gate and drives V1, Q6 (lv pMOS) is its current-source load biased by VU, and Q5 (sg13_hv_nmos, drain on VDD, gate on VPL) returns the photocurrent into PD in subthreshold. The loop holds PD at the gate voltage that Q2 needs for the amplifier current, so VPL, and after adaptation V1, sit one Q5 gate-source drop above PD and move by U_T/kappa_5 per e-fold of photocurrent.

The figures of this section are from the first cut's schematic (xschem netlists of the five leaf cells, with the pixel's estimated wire loads of that time).

### Sizes

| Device | W/L | Reason |
|---|---|---|
| Q2 | 4u/12u | Its output conductance sets the amplifier gain. The lv nMOS has an Early voltage of only 1 to 2.5 V in weak inversion at 40 nA, almost independent of length, so the gain grows slowly with L. The 4 um width keeps PD at the first cut's 0.14 V at tt. |
| Q6 | 1u/2u | The size of bench_vu's diode, so the amplifier carries the bench current. Its Early voltage (about 28 V) is ten times Q2's, so a 4 um long Q6 would add only 1 to 4 % of gain. |
| Q5 | 2.25u/3u | Thick oxide, so no gate current reaches VPL. The hv threshold rises steeply at short length, so it is at least 2 um long. Its 6.75 um^2 of gate keeps VPL under the kit's antenna ratio, and a W/L of 0.75 gives the gate-source drop that the first 2u/2u device had (see the antenna failure below). |
| VU bench current | 40 nA | The phase-margin budget (30 to 60 nA). |

The amplifier current was read once with a 0 V source in series with Q6 in an edited copy of the loop deck (kit default gmin): 40.3 to 40.5 nA at tt, 39.6 to 40.0 nA at ss_cold and 40.8 to 41.1 nA at ff_hot over the four backgrounds.

We kept PD and the adapted V1 at the first cut's levels (V1 at 0.52, 0.59 and 0.67 V for 100 pA, 1 nA and 10 nA at tt), so the adaptive element sees the same operating points. V1 could rise by at most about 65 mV before the ss_cold headroom row is reached. Note that at 1 nA and tt V1 sits near the middle of the supply, whereas the symmetry row asks for about twice as much room below V1 as above it.

### Loop bench

benches/loop.sp breaks the receptor loop at the Q5 gate. Because the break sits inside the pixel, the deck defines its own loop_pixel, identical to ardlam_pixel except that xfront's VPL pin goes to VPLG, and a loop_tile whose xpix0 is loop_pixel and whose other three pixels are ardlam_pixel. Between VPLG and VPL there is a series voltage source, and a current source feeds VPL. Both are 0 V and 0 A at DC, so the operating point is the closed loop's. Two AC runs (1 V, 0 A and 0 V, 1 A) are made at each of 100 pA, 300 pA, 1 nA and 10 nA, from 1 mHz to 100 MHz at 20 points a decade.

The judged loop row runs on the extracted tile. scripts/loop_tile.tcl is a command bench: it finds pixel 0's Q5 in $SIGNOFF_NETLIST (the one sg13_hv_nmos with its gate on xpix0_vpl and a terminal on PD0), moves its gate to a new node, puts the two injection sources between that node and VPL, and runs benches/loop.sp with its own tile replaced by that cut netlist and its probes renamed, so the stimulus and the measurement stay the same. The schematic deck is kept as loop_schematic, which `signoff run` does not run because no row uses it (`signoff sim signoff/ardlam.toml loop_schematic --corner CORNER`). On the first cut the two agreed within 4 degrees at 10 nA (81.8 extracted against 77.6 schematic at tt).

scripts/post_loop.tcl solves the break's two-port from the two runs. With x the VPL voltage of the voltage run and i the source current of the current run (flowing from the gate side into VPL), Tian's loop gain with both sides loaded is T = (i - x)/(1 + x - i). A capacitor across the break leaves it unchanged, and tests/post_loop.test checks that, as well as known margins of a loaded two-port. The amplifier gain is |V1/PD| at 10 Hz in the voltage run. Where the phase never reaches -180 degrees above the crossover, gm_db is the attenuation at the most lagging phase and gm_found is 0.

### Start-up bench

benches/startup.sp ramps VDD from zero in 10 us with every node at zero (`uic`), at 100 pA and with VM at the include's vm_slow parameter. The reference currents ramp with the supply, because a source fed from VDD cannot lift its diode above a supply still at zero. bench_vu's current source is on from the start, so VU dips to about -20 mV before it follows VDD up, ending 0.34 V below it. The record is 2 s long, twice the limit, with a 2 ms step limit and breakpoints at 20 points a decade up to 20 ms, so early settling is resolved to about 12 %. This costs about 1300 samples and under 2 s a corner.

scripts/post_startup.tcl gives settle_ms as the later of two times: the time PD enters a 10 mV band about its settled value for good, and the time after which V1 stays at least 0.1 V from both rails. PD's settled value is the record's last sample, and it counts only if PD moved less than 2 mV (a fifth of the band) over the last quarter of the record. A record that ends with PD still moving, or with V1 within 0.1 V of either rail, fails, so a pixel stuck with its amplifier on the low rail cannot pass.

The first version judged V1 against VDD alone, so a pixel stuck at the low rail would have passed, and it also asked OUT and VPL to be still at the end. At ss_cold and the slow setting OUT follows Q1's seconds-long tail at 100 pA, while PD and V1 have long settled, so that record was refused. A second version took PD's target from an operating point of the same circuit before the ramp. At ss, 0 C and 1.32 V that operating point fell to a state with V1 at 0 V and PD at -0.29 V, which passes the 30 mV check on V1 - VPL, while the ramp itself ends with PD at 0.194 V, so the target now comes from the record. The extracted tile gives 0.056 ms at tt, 0.479 ms at ss_cold and 0.512 ms at ff_hot (`signoff run signoff/ardlam.toml`, startup).

### Headroom at ss_cold

With the final adaptive element, the step bench at ss_cold (`signoff sim signoff/ardlam.toml step --corner ss_cold --samples 0`) gives 36.5 mV at 100 pA and 34.9 mV at 10 nA, worst over the three VM settings, so the thick-oxide Q5 at 2 um leaves the contrast swing its room at 1.08 V. The adapted V1 at 10 nA there is 0.815 V, 0.265 V below VDD (loop bench operating point at ss_cold, run while sizing with the first-cut adaptive element; the adapted V1 is set by PD and Q5, not by the pair).

### Design failures of the front end

**Amplifier gain of 36 to 43 in the first cut.** The loop bench at tt gave |V1/PD| of 35.5 at 100 pA and 42.5 at 10 nA against the budget of 60. The plan took Q6 as the gain limit, but in single-device sweeps at tt, 40 nA and 0.5 V the lv nMOS gives an intrinsic gain of only 31, 37, 45, 53 and 63 at 0.5, 1, 2, 4 and 8 um, while a 1 um wide lv pMOS has an Early voltage of 15 V at 0.5 um and 28 V at 2 um. A sweep of edited copies of the loop deck at tt (kit default gmin) gave the following, with Q5 at 2u/2u.

| Q2 | Q6 | PD (V) | Gain, 100 pA to 10 nA | pm_min_deg |
|---|---|---|---|---|
| 2u/1u | 1u/2u | 0.144 | 35.5 to 42.5 | 94.8 |
| 2u/4u | 1u/2u | 0.156 | 50.5 to 58.5 | 80.5 |
| 2u/8u | 1u/2u | 0.168 | 59.7 to 68.0 | 73.6 |
| 4u/12u | 1u/2u | 0.143 | 65.4 to 74.8 | 77.5 |
| 4u/12u | 1u/4u | 0.143 | 66.3 to 76.3 | 77.0 |
| 5u/16u | 1u/4u | 0.138 | 71.3 to 82.0 | 72.0 |

Q2 became 4u/12u. The gain is now above 60 at every background at tt and ss_cold, and at 10 nA at ff_hot. Below 10 nA at ff_hot it is unmet (53.4 at 1 nA, 45.5 at 300 pA), because gm/I falls with temperature and V1 is pulled low by the leakage below. A 5u/16u Q2 with a 1u/4u Q6 gave only 57.8 at 1 nA there, so more length is not the cure. A cascode on Q2 would be, but it would change the architecture.

**VPL broke the kit's antenna rule.** The kit's antenna deck (`make antenna`) reported Ant.b_TopMetal1 and Ant.b_TopMetal2 in every pixel of the tile with a 2u/2u Q5. VPL carries about 1200 um^2 of metal, most of it the TopMetal1 top plates of the divider, and its only gate is Q5's 4 um^2, a ratio of 300 against the rule's 200. Its only diffusion, Q1's drain of 0.1005 um^2, is below the 0.16 um^2 that the deck accepts as protection, and a protection diode would put its leakage on VPL. Q5 therefore took more gate area at the same gate-source drop. Operating points of the hv nMOS at 1 nA with its source at 0.14 V (an exploration deck) gave these gate-source voltages.

| Q5 | tt (V) | ss, 0 C (V) | ff, 70 C (V) |
|---|---|---|---|
| 2u/2u (first) | 0.5898 | 0.6741 | 0.4758 |
| 3u/3u | 0.5799 | 0.6649 | 0.4647 |
| 2.25u/3u (kept) | 0.5904 | 0.6746 | 0.4767 |
| 2.5u/4u | 0.5914 | 0.6755 | 0.4780 |
| 4u/2u | 0.5658 | 0.6521 | 0.4483 |

A 3u/3u Q5 lowered V1 by 10 mV and with it Q1's current, so the corner at 1 nA fell from 731 to 580 Hz at the middle setting (`signoff sim signoff/ardlam.toml hipass --corner tt --samples 0`, extracted tile), which would have moved the window of Q1's current that the settings were chosen for. The hv threshold falls with length, so the kept 2.25u/3u (W/L of 0.75) matches the first device within 1 mV at every corner, and gives 75.6, 712 and 992 Hz at the three settings (the same run) against 75, 731 and 976 Hz before. Its ratio is about 178, and the deck reports no violation. A 2.5u/4u device would leave more margin (120) but no longer fits the pixel's row, because the longer Q5 pushes Q3 and CC past V1's wire. The longer Q5 also moved Q3 and Q4 1 um to the right, so Q4's gate contact now covers 70 % of its gate, to stay clear of the guard ring's VSS riser, and the tap strip's left climb to the plates moved to the left of the first column, to stay clear of Q4's VDD riser. The first redraw placed Q5's PD side on V1's Metal3 trunk and shorted the supply through the tap climb, which LVS reported. The planted layout fault (tests/cases/faults/q1_vpl_via_missing.patch) no longer applied to the redrawn VPL route, so the fault check of signoff/ardlam_tile.toml failed with a rejected hunk. The patch now leaves out the same Via2 in the new script, and lvs catches it again.

**Coarse start-up record.** The first start-up run let the solver double its step after the ramp, so PD's settling near 0.2 ms fell between samples about 0.1 ms apart. The supply waveform now carries breakpoints at 20 points a decade up to 20 ms. Note also that V1's end value scatters by about 1.5 mV between solver tolerance settings (reltol 1e-3 to 1e-5, with and without abstol=1e-15), because V1 sits above VPL by an amount set by femtoampere currents. The figures use the project's settings.

## Adaptive element

Q1 is a floating sg13_lv_pmos between V1 and VPL with its n-well on VDD. Its gate VB comes from a source-follower pair: Q4 follows V1, and Q3 is Q4's diode-connected load with its source on VM. The pair takes its current from VDD and returns it into VM, so VM must be a low-impedance bias. Adapted, V1 equals VPL and Q1 only shows its small-signal conductance g_a = I_A/U_T, where I_A is its forward current at zero drain-source voltage. The high-pass corner is g_a/(2 pi C1).

| Device | Kind | W/L | Why |
|---|---|---|---|
| Q1 (M1) | sg13_lv_pmos, well on VDD | 0.15u/0.2u | The drain junction and gate overlap on VPL leak in proportion to W, so W is the minimum. L is short so that Q1 carries picoamperes with VB only 0.1 to 0.15 V below V1. |
| Q4 (M4) | sg13_lv_nmos | 0.15u/16u | The lv threshold is low, so the follower must be long to keep the pair near 1 nA at the middle VM setting. A weaker pair lets VB lag behind a falling V1 and slows the down step. |
| Q3 (M3) | sg13_hv_nmos, diode | 20u/1u, 4 fingers | The thick-oxide drop between VB and VM leaves VB room to fall with V1 before Q3 leaves saturation, and the width lowers that drop by 60 to 80 mV against a 2 um Q3, so every setting is faster and the slow setting can sit at a higher VM. An lv Q3 moves VB so far that the fast setting's corner swamps the contrast step (attempt 3). |
| CC | cap_cmim, top plate on VB | 8u x 8u, about 100 fF | After a step down Q4 and Q3 are both off, so CC carries V1's fall onto VB and Q1 turns on hard. After a step up Q3 conducts and pulls VB back within microseconds. |

The slope of VB against V1 is a = kappa4/(1 + kappa3), about 0.5, and the measured rise of the corner from 100 pA to 10 nA is 17.4 to 22.0 over the corners and settings (extracted tile). The paper's own arrangement, with Q3 a sink whose gate is on VM, gives a = kappa4 and fails the rise row by a factor of three to four ("Silicon Retina with Adaptive Filtering Properties", section 3.2 gives the law, equations 2 and 3).

The corner is high on purpose. At 70 C and the fast process the drain junction of the narrowest Q1 leaks about 0.2 pA into VPL, about 75 times its value at 27 C, and Q1 must stay well ahead of it at 100 pA and the slow setting. With C1 at about 150 fF (two 7 um units) the corner at 1 nA and the middle setting is 712 Hz at tt (`signoff run signoff/ardlam.toml`, extracted tile), against the design target of 100 Hz. The contrast steps still reach 31 mV or more at every corner and setting, because the receptor's own bandwidth is several kilohertz even at 100 pA.

### Kappa

`make kappa` runs char/kappa.sp at typical, 1.2 V and 27 C in build/kappa and prints kappa = U_T dln|Id|/dVg at the currents each device carries in the pixel.

| Device | Bias | Id | Vgs (V) | kappa |
|---|---|---|---|---|
| Q1 lv pMOS 0.15u/0.2u | source 0.55 V, well 1.2 V, Vds -0.2 V | 1 pA | -0.093 | 0.710 |
| | | 10 pA | -0.177 | 0.719 |
| | | 100 pA | -0.259 | 0.722 |
| Q4 lv nMOS 0.15u/16u | source 0.45 V | 10 pA | 0.037 | 0.869 |
| | | 100 pA | 0.105 | 0.862 |
| | | 1 nA | 0.177 | 0.770 |
| Q3 hv nMOS 2u/1u | source 0.02 V | 10 pA | 0.251 | 0.731 |
| | | 100 pA | 0.332 | 0.741 |
| | | 1 nA | 0.412 | 0.749 |
| Q5 hv nMOS 2.25u/3u | source 0.14 V | 100 pA | 0.371 | 0.748 |
| | | 1 nA | 0.450 | 0.751 |
| | | 10 nA | 0.531 | 0.721 |

At 0.1 pA the Q1 figure drops to 0.63 because junction and gate currents of a few femtoamperes join the channel current. For long devices the exploration sweeps gave 0.85 to 0.86 for a 0.15u/2u Q1 and 0.88 for Q4 at the same source voltages. Note that the short Q1 also couples less from its source, so kappa_p a alone does not predict the rise. The hipass bench is the figure that counts.

### Attempts at the symmetry and tuning rows

These three attempts judge the symmetry row as it stands, a decade step up from 100 pA and a decade step down from 10 nA, both ending at 1 nA, and the tuning row on the settled benches. They were run in exploration decks outside the repository, made from the schematic decks of `signoff sim signoff/ardlam.toml BENCH --corner tt --schematic` with the adapt cell, the divider and the three VM settings replaced, at tt, ss_cold and ff_hot. tau_ratio is given at the slow, middle and fast settings. The starting point (2 um Q3, 4 um units, 5 uA, 1 uA and 0.3 uA) gives tau_ratio 16.4, 4.18 and 3.44 at tt, 1.39, 3.48 and 3.08 at ss_cold and 21.0, 4.89 and 3.97 at ff_hot, and tau_range 4.76, 6.10 and 3.83.

The down step is the slow one. After it V1 sits on the low rail, Q4 is off, and VB rests on its floor at VM plus Q3's drop, so Q1 only sees VPL minus that floor. After a step up V1's excursion is larger than Q1 needs, and it recovers in 5 to 8 us at every setting.

| # | Change | Settings (uA) | tau_ratio tt | tau_ratio ss_cold | tau_ratio ff_hot | tau_range (tt, ss_cold, ff_hot) | Least step (mV) |
|---|---|---|---|---|---|---|---|
| 1 | Q3 20u/1u, to move the whole window and raise the slow setting | 9, 1.64, 0.3 | 73.5, 5.72, 3.90 | 3.95, 7.93, 4.88 | 32.5, 4.33, 2.39 | 19.7, 29.5, 13.7 | 26.2 (ff_hot, fast, 10 nA) |
| 2 | CC from V1 to VB on the 2 um Q3, 3 um x 3 um (about 14 fF) | 5, 1, 0.3 | 1.00, 1.42, 1.49 | 18.9, 1.15, 1.34 | 16.3, 6.79, 3.86 | not run (CC does not move the operating point) | not run |
| 2 | the same with CC 6 um x 6 um (about 55 fF) | 5, 1, 0.3 | 1.16, 1.16, 1.25 | 28.3, 1.47, 1.51 | 2.47, 1.84, 1.90 | not run | not run |
| 3 | Q3 6u/1u, CC 6 um x 6 um | 7, 1.45, 0.3 | 1.22, 1.29, 1.42 | 29.3, 1.52, 1.21 | 2.06, 2.18, 2.04 | 9.67, 13.5, 7.40 | 32.0 (ss_cold) |
| 3 | Q3 20u/1u, CC 6 um x 6 um | 8, 1.55, 0.3 | 1.53, 1.06, 1.13 | 20.3, 1.36, 1.66 | 14.2, 2.76, 2.46 | 14.4, 21.1, 10.8 | 26.6 (ff_hot) |
| 3 | Q3 lv 0.5u/8u, CC 6 um x 6 um | 15, 9.25, 5.7 | 1.19, 1.29, 2.14 | 1.50, 1.86, 1.60 | 30.3, 4.44, 2.05 | 18.9, 29.5, 13.5 | 7.3 (ss_cold, fast, 10 nA) |
| 3 | Q3 20u/1u, CC 8 um x 8 um, units 7 um x 7 um | 8, 1.55, 0.3 | 1.17, 1.18, 1.21 | 53.7, 1.19, 1.01 | 22.5, 2.15, 2.10 | 14.9, 22.0, 11.0 | 32.4 (ss_cold) |
| 3 | the same on the extracted tile (`signoff run`) | 8, 1.55, 0.3 | 1.10, 1.01, 1.04 | 57.7, 1.13, 1.06 | 20.7, 2.12, 1.95 | 14.8, 21.8, 11.0 | midband gain 14.42 at ss_cold, slow, 100 pA |
| 3 | kept: the same with the slow and fast settings moved, extracted tile (`signoff run`) | 7.5, 0.87, 0.1 | 1.17, 1.03, 1.04 | 48.1, 1.00, 1.08 | 18.4, 2.05, 1.92 | 13.6, 19.9, 10.3 | 31.7 (ss_cold) |

CC sizes of 2 to 6 um squares were swept in attempt 2. CC fixes the middle and fast settings at tt and ss_cold, because V1's fall now carries VB down with it. Two cases stay out of reach. At ss_cold and the slow setting the up step is the slow one (0.16 to 0.32 ms), because V1 adapted at 0.75 V can only rise 0.3 V before the 1.08 V rail, and CC then makes the down step faster still. At ff_hot V1 adapts at 0.36 V and has only 0.3 V of room below it, so the down step reaches 63 % recovery in Q1's small-signal tail, and at the slow setting VB's floor sits on a VM of about 0.18 V.

The wide Q3 of attempts 1 and 3 is what meets the tuning row. It lowers VB at every setting, so Q1 is stronger at the fast end while the weak Q1's floor at 100 pA still sets the slow end. It also raises every corner, so the fast setting's contrast step at 10 nA fell to 26.2 mV with 4 um units, and to 23.4 mV with Q1 26 mV strong (2.05 sigma) at ss_cold with 5 um units. The kept design therefore uses 7 um units (C1 about 150 fF), which gives 27.5 mV in that strong-Q1 case and 32.4 mV nominal, and lowers the corner at 1 nA and the middle setting to 547 Hz at tt (schematic, 8, 1.55 and 0.3 uA). An 8.5 uA slow setting raised tau_range at ff_hot to 12.7 but lifted the midband gain at ss_cold and 100 pA to 14.8, because the weak slow end then leaves V1 off VPL, so this step of the attempt kept 8 uA (the extracted tile then moved it to 7.5 uA, below). The lv Q3 swamps the contrast step at the fast setting, because its corners spread fourfold between ss_cold and ff_hot at one setting.

On the extracted tile the 8 uA slow setting lifted the midband gain at ss_cold, slow and 100 pA to 14.42, because V1 sat 14 mV above VPL there, so the slow setting moved to 7.5 uA. That cost tuning range at ff_hot (9.52 at 0.3 uA), which the fast setting at 0.1 uA (VM of about 2 mV) wins back to 10.28. The kept design meets every row but symmetry on the extracted tile, with thin margins: the tuning range is 10.28 at ff_hot, and the mismatch yield is 0.98 at ss_cold and 0 C, where two samples with a strong Q1 give 24.7 mV for the step up at 10 nA and the fast setting. 8 um units raise that case by about 1 mV but drop the tuning range at ff_hot to 9.9 (schematic), so the units stay at 7 um. The symmetry row stays unmet at the slow setting at ss_cold (48.1) and ff_hot (18.4) and at ff_hot's middle setting (2.05). What is left is V1's adapted level, which moves from 0.36 V to 0.75 V over the corners while the supply's middle moves the other way, and the supply rail itself at ss_cold. The figures of these attempts were read with the adapt bench's old 20 us print step and the first 2u/2u Q5. With the resolved bench and the resized Q5 the kept design gives 1.16, 1.03 and 1.07 at tt, 51.1, 1.22 and 1.12 at ss_cold and 21.0, 2.36 and 2.16 at ff_hot (Whole pixel, below), so ff_hot also misses the row at its fast setting, and the row is out of reach as analysed.

### VM generator

The bench model is a bench current into a kit silicided resistor, fed from the bench supply and passed through the usual 10 kOhm and 1 pF line. The settings are the same at every corner.

```
.param im_slow=7.5u im_mid=0.87u im_fast=0.1u

.subckt bench_vm VDD VSS VM im=1u
iset VDD vmg {im}
xres vmg VSS VSS rsil w=1e-6 l=2.86e-3 m=1 b=0
rline vmg VM 10k
cline VM VSS 1p
.ends bench_vm
```

It is instantiated as `xvm VDD 0 VM bench_vm im={im_mid}` (im_slow in the startup bench, im_slow and im_fast in the tuning bench). The settings are 7.5 uA, 0.87 uA and 0.1 uA (slow, middle, fast), spaced evenly in log current, and about 19.6 kOhm at tt gives VM of about 147, 17 and 2 mV. The slow setting stays below the 8 uA that the weak Q1 holds at ss_cold (`make window`), and the fast one is as close to VM = 0 as the generator goes. The pair returns under 2 nA a pixel into VM, which moves it by well under 1 mV. The rsil temperature coefficient of +3100 ppm/K makes the step between settings roughly proportional to absolute temperature, so the tuning ratio changes little with temperature, and its corner spread (-14 % at ff_hot, +14 % at ss_cold) partly cancels the temperature drift.

VM takes the pair's current, and the tracking of V1's level is done inside the pair. Q3 is a thick-oxide diode like Q5, so VB follows V1 through Q4 and Q3 over process and temperature. We tried a VM that tracks PD as well (an lv diode, attempts 2 and 3). It spread the corner at 1 nA over 165 to 884 Hz, against 631 to 1156 Hz with the resistor (final pair) and 406 to 614 Hz with a fixed 33 mV bench voltage (attempt 3's pair), because Q1's own current rises with temperature and with the fast process. The resistor keeps the corner within a factor of 1.8 and leaves room below and above the middle setting for tuning.

### Leakage into VPL

`make leakage` takes an operating point at 100 pA, ff_hot and the middle setting (schematic) and prints the currents of every device on VPL. With the current design it gives 187 fA of dc current through Q1, 202 fA from Q1's drain junction, 15.9 fA from Q1's gate to its drain, no gate current from the thick-oxide Q5, and V1 0.69 mV below VPL. The capacitors have no leakage in the kit's model. The first cut, with a 2 um Q3, gave a g_a U_T of 2.91 pA there against 207 fA in all, 7.1 % of Q1's current.

## Bench set-up

**Settled starting points.** At the slow end of the VM range, gmin and source stepping can fail, and ngspice then falls back to a transient operating point of only 10 us that leaves the pixel far from adapted. At the 9 uA setting at tt and 100 pA it returned V1 at 0.054 V against VPL at 0.563 V, and the step records that started there measured a pixel that had not settled. Every bench now sets `optran 1 1 1 300u 1 0`, so the fallback runs one second of transient in 0.3 ms steps (1 ms steps stopped with "timestep too small" in 3 of 200 mismatch samples of the step bench on the extracted tile), and every bench checks pixel 0 before its stimulus (or at its operating point for the AC benches) and stops with an error when V1 is more than 30 mV from VPL. The step bench is the exception: there a pixel that is not adapted before its step counts as a 0 mV step and prints unadapted_BG_SETTING, so a mismatch sample that loses its adapted state fails that sample of the yield row instead of voiding the whole row, and a nominal run still misses its contrast row. In an exploration deck at tt and 100 pA the fallback gives V1 - VPL of +8.4 mV at 9 uA and +18.6 mV at 12 uA, against +9.0 mV and +19.7 mV after a 2 s transient from the old fallback state.

Note that the fallback cannot settle a pixel whose Q1 is weaker than about 0.02 pA (g_a U_T), because C1 over Q1's conductance is then a second or more. Such a point shows V1 still moving after the fallback, and the 30 mV check stops the run. At ss, 0 C, 1.32 V and 9 uA, a 200 s transient leaves V1 between 37 and 58 mV above VPL from 1 s on, so there the offset is real and not the solver's.

**Fallback steps with the driver.** With VM from the driver, the step bench's one-second fallback in 0.3 ms steps stopped with "timestep too small" in 5 of the 100 mismatch samples at ss_cold and 70 C (samples 32, 49, 60, 79 and 80), which voided the yield row. The same runs pass in 0.1 ms steps (each gives meets = 1), so the step bench now takes its fallback in 0.1 ms steps. That roughly tripled the step bench's share of CI, which took 1958 s in all in that run. The hipass bench keeps 0.3 ms steps, and 3 of its 100 samples at tt stop the same way, so its stretch row on the corner's spread was not measured in that run.

**The tile's configuration and the driver.** signoff/ardlam_tile.toml lists only the tile, so its function run stopped with "unknown subckt ardlam_vmdrv" once the benches took VM from the driver. benches/function.sp now includes the driver's schematic itself. Under signoff/ardlam.toml, which lists the driver, signoff drops that copy and supplies its own.

**Netlists with missing symbols.** The first `make netlist` wrote subcircuits whose MOS devices were marked missing, because the environment's PDK variable named another kit and the kit's xschemrc built its library path from it. The Makefile now sets PDK to ihp-sg13g2 itself, and the netlist rule fails on a missing symbol.

**Operating points fell back to a transient.** The first step runs at ff_hot converged only through ngspice's transient operating point, after gmin and source stepping failed, and signoff noted a node that might float. VPL is held only by femtoampere currents, and the default gmin of 1e-12 S puts a picoampere across a node at 0.5 V, more than Q1 carries. The configuration sets `gmin=1e-15` for every simulation ([spice] in signoff/ardlam.toml). That fixed the first ff_hot runs, and `make leakage` uses the same setting, but it does not make every operating point converge. In the last whole run (`bash .ci/run` in a fresh clone, `signoff run signoff/ardlam.toml`, extracted tile, VM from the driver) ngspice's transient fallback ran in 81 of the 100 mismatch samples of the step bench at ss_cold and 0 C and in 95 of 100 at 70 C, in 13 of the 100 hipass samples at tt, and in the nominal step, hipass, adapt and tuning runs and the driver's step bench at ss_cold (counted from the runs' logs, "Transient op started"). signoff notes each such bench. What guards the figures is the one-second fallback (`optran 1 1 1 300u 1 0`) and the adapted check before every stimulus (V1 within 30 mV of VPL), which stops a run, or fails a mismatch sample of the step bench, whose pixel has not settled. The fallback's state is therefore never taken for adapted without that check.

**VM was a plain bench voltage.** With a fixed VM, each corner could have been run at a VM of its own, and every ratio row would have passed on a hidden trim. VM now comes from one bench model of the bias generator (a kit rsil resistor fed by a bench current, then the bias line) with the same three settings at every corner, and the step, hipass and adapt benches run at all three and print a value for each, so the worst one is judged.

**Two runs in one run folder.** `signoff sim` writes every run of a bench into build/signoff/CONFIG.sim.BENCH, and a second run of the same bench and configuration stops with "another run is using" that folder. `make plots` started beside `make schematic-rows` stopped at the adapt bench this way, and two corners of one bench started together lost one record. The make targets run a bench's corners one after another, and targets that use signoff/ardlam.toml run one at a time, or a run gets a folder of its own with `--out`.

## The window for Q1's current

`make window` sweeps the VM generator's current from 0.1 to 20 uA at 100 pA and 1 nA, with Q1's threshold at -2.05, 0 and +2.05 sigma (26 mV, from 2.2 mV um over the root of its 0.03 um^2, applied as delvto), at the process ends ss and ff, at 0 C and 70 C and at 1.08 V and 1.32 V, plus tt at 27 C and 1.2 V. Resistors and capacitors stay typical. Each point is an operating point with the benches' one-second fallback, and it prints V1 - VPL, VB, Q1's g_a U_T and every current on VPL (Q1's channel, its drain junction and gate-to-drain current, Q5's gate). A point counts as adapted when V1 is within 30 mV of VPL. The whole table is written to build/window/window_table.txt. For the current design (20 um Q3, CC, 7 um units) the largest generator current that stays adapted, with Q1 at -2.05, 0 and +2.05 sigma (a positive offset weakens the pMOS), is:

| Corner | 100 pA (uA) | 1 nA (uA) |
|---|---|---|
| tt, 27 C, 1.20 V | 15, 12, 9 | 15, 15, 12 |
| ss, 0 C, 1.08 V | 12, 9, 8 | 15, 12, 12 |
| ss, 0 C, 1.32 V | 9, 7, 3 | 12, 9, 7 |
| ss, 70 C, 1.08 V | 15, 12, 12 | 20, 20, 15 |
| ss, 70 C, 1.32 V | 9, 9, 7 | 15, 15, 12 |
| ff, 0 C, 1.08 V | 20, 15, 15 | 20, 20, 15 |
| ff, 0 C, 1.32 V | 15, 12, 9 | 20, 15, 15 |
| ff, 70 C, 1.08 V | 15, 15, 12 | 20, 20, 15 |
| ff, 70 C, 1.32 V | 12, 12, 9 | 15, 15, 15 |

The binding points are at 100 pA with the weak Q1. At 70 C Q1's drain junction takes 90 to 230 fA from VPL, and at 0 C Q1's own gate-to-drain current of 1 to 2 fA is what is left, so there the supply through Q1's well sets the floor (ss, 0 C: 8 uA at 1.08 V, 3 uA at 1.32 V). The locked corners hold the 7.5 uA slow setting with the weak Q1 (the weakest is ss, 0 C, 1.08 V, which holds up to 8 uA), and the slow, high-supply crossings (ss at 1.32 V, 0 C and 70 C) lose it above 3 uA and 7 uA. Points past the edge also show the fallback's limit: C1 and Cd now hold about 1.9 pF on VPL, so a Q1 below about 0.05 pA is still moving after one second.

At 1 nA and nominal Q1, g_a U_T falls from 25.8 pA at 0.3 uA to 2.64 pA at 7 uA and 1.40 pA at 9 uA at tt (42.3, 4.22 and 2.22 pA at ff, 70 C, 1.32 V), so the span from the fast to the slow setting covers 10 to 20 times. The first cut's 2 um Q3 held only 5 uA at ss, 70 C, 1.08 V and moved g_a by under 10 times over the whole range, which is why its tuning range was 3.8 to 6.1. With the benches on settled points the step bench's mismatch run at ss_cold gives a yield of 1.00 at 0 C and 70 C, for the first cut and for the current design (schematic), so the first cut's 0.50 and 0.34 were an artefact of unsettled starting points.

## Tile layout

layout/ardlam_tile.tcl draws the 2-by-2 tile in Magic in batch from the kit's device generators (`make layout`, into build/layout). Every size and unit count is a parameter at the top of the script. The four pixels are mirrored about the tile's centre lines, so VU and VM run up the shared edge and the VDD n-tap, the n-well and the VSS tap strip join across the other centre line. Each pixel holds its 25 capacitor units in a 5-by-5 array, with C1's two units in the centre column, symmetric about the array's centre. VPL runs on TopMetal1 over the top plates and V1 on a Metal5 wire between the bottom plates. CC sits in its own band above the array, its top plate joined to VB by a short TopMetal1 strap, and its bottom plate on V1's Metal5 wire. Q3's diffusions carry no Metal2, so VB couples to VM by only 1.6 fF.

| Figure | Value | Run |
|---|---|---|
| Tile | 108.8 um x 108.8 um, 11837 um^2 | `signoff run signoff/ardlam_tile.toml` (lvs) |
| Pixel | 54.4 um x 54.4 um, set by the CC band above the array | layout script |
| DRC | 0 errors in the kit's KLayout deck | `signoff run signoff/ardlam_tile.toml` |
| LVS | 144 devices and 16 ports match | same run |
| Wiring capacitance | 371 fF over the tile | same run (pex) |
| V1 to VPL coupling | 2.17 fF a pixel against C1 of about 150 fF, mostly the fringe of C1's own units | extracted netlist |
| VB wiring | 8.7 fF on pixel 0, 3.7 fF of it to VSS | extracted netlist |
| LU.b, largest distance from N+ to a tie | 6.77 um, margin 13.23 um | `make rules` |
| Space beside wide Metal1 | 0.445 um against 0.22 um, margin 0.225 um | `make rules` |
| Space beside wide Metal2 | no wide line with a neighbour over a run above 1 um | `make rules` |
| Space beside wide Metal3, Metal4 | 31.98 um and 4.88 um against 0.24 um | `make rules` |
| Space beside wide Metal5 | 0.700 um against 0.24 um, margin 0.460 um (the plates of C1 against Cd and the array against CC) | `make rules` |
| Space beside wide TopMetal2 | no TopMetal2 | `make rules` |

The rule script first reported 1.240 um on Metal5, because the wide part of a plate shielded the facing plate from its own edges. It now measures with shielding off, and tests/cases/rules/metal5_plates.txt (two 7 um plates 0.7 um apart) covers the case. The tile also picks up small couplings across the mirror lines: CC faces the mirrored pixel's CC (0.70 fF between the two pixels' V1, 0.50 fF between their VB), and VU's Metal4 runs under CC (1.05 fF from VU to V1).

Three things in the script are workarounds. Magic writes rppd without the EXTBlock layer (111/0), so the script writes that layer into a small GDS cell and reads it back read-only. Q1's poly contact is moved out and the gate contacts of the long devices are shortened, because the generated cells otherwise fail M1.b and M2.b. The plates are 0.7 um apart, so that every Via4 stays 0.81 um from a MIM (Magic's MIM.i rule). Each pixel's extraction also holds one floating net, the rppd body node that Magic reports, with 0.65 fF to VSS and no DC path.

The labels of pixel 0's V1, VPL and VB in the top cell read xpix0_v1, xpix0_vpl and xpix0_xadapt_vb. When LVS matches, the extraction takes its net names from the schematic, and the labels only matter under a layout fault. Probes reach the extracted nets only when the tile is instantiated at the deck's top level, so every bench now places the tile there and the fixture (bias line, neighbours, references, column loads) beside it. The supply bench no longer prints each buffer's drain current, because device probes do not reach the renumbered extracted devices. The buffer current is judged on the leaf cells instead (buffer bench, buffer_current).

Note that the extracted capacitor units carry no `mm_ok=1`, so the mismatch runs on the extracted tile draw no capacitor mismatch. The divider's ratio matches to about 0.2 %, far below the MOS mismatch that the runs do draw.

## Crossings

`make crossings` runs each block's shortest bench once on the extracted tile (the buffer bench on its leaf cells) at the crossings of the specification's ranges that the locked corners leave out (char/crossings.toml, which CI does not run). Every result is kept here, failures too.

With VM from ardlam_vmdrv only the step bench has been run at a crossing, at ff, 70 C, 1.08 V (`signoff sim char/crossings.toml step --corner ff_hot_low --samples 0`, extracted tile). The step up at 10 nA and the fast setting gives 24.5 mV at nominal devices, so the pixel fails the contrast row there. The other steps give 28.0 mV (10 nA, fast, down) to 44.7 mV. The case stays listed in signoff/pending.

The table and the paragraphs below were run before the pixel moved onto the driver, with the bench's rsil generator on VM (settings 7.5 uA, 0.87 uA and 0.1 uA), and are kept as history until `make crossings` is run on the driver.

| Crossing | function (mV) | highpass_rise | midband_gain | loop pm at 10 nA (deg) | buffer_current (nA) | startup (ms) |
|---|---|---|---|---|---|---|
| ss, 0 C, 1.08 V, passives bcs | 39.3 | 19.2 | 10.12 to 10.90 | 91.7 | 51.0 | 0.178 |
| ff, 70 C, 1.08 V | 42.1 | 18.1 | 8.56 to 10.34 | 86.3 | 60.8 | 0.258 |
| ss, 0 C, 1.32 V | 41.4 | stops | stops | 93.4 | 51.2 | 0.042 |
| ss, 70 C, 1.32 V | 49.0 | stops | stops | 96.7 | 55.2 | 0.030 |
| ff, 70 C, 1.32 V, passives wcs | 46.4 | 17.5 | 8.22 to 10.11 | 94.6 | 61.0 | 0.957 |

At ss and 1.32 V the hipass bench stops at 100 pA and the slow setting, because V1 sits 36 mV above VPL at 0 C and more than 30 mV below it at 70 C. Q1's well on the higher supply weakens Q1, and the window sweep shows the same edge (ss, 0 C, 1.32 V holds 7 uA at nominal Q1 and 3 uA with Q1 2.05 sigma weak). These crossings stay listed in signoff/pending. After the review of the change (design review R26) the step bench was run at ff, 70 C, 1.08 V, where the step up at 10 nA and the fast setting gives 25.9 mV at nominal Q1 (`signoff sim char/crossings.toml step --corner ff_hot_low --samples 0`, extracted tile), so a Q1 about 0.5 sigma strong misses the row there. That crossing is listed as well. The adapt bench was not run at the crossings.

After Q5's resize and with the checks of record coverage, the three failing cases were run again (`signoff sim char/crossings.toml BENCH --corner CORNER --samples 0`, extracted tile). At ss, 0 C, 1.32 V the hipass bench now passes its 30 mV check at 100 pA and the slow setting by a hair (V1 30.0 mV above VPL) and reads a midband gain of 23.1 there, outside 8 to 14, with the rise at 14.7. At ss, 70 C, 1.32 V it stops with V1 44 mV below VPL. At ff, 70 C, 1.08 V the fast setting's step up at 10 nA gives 26.2 mV. All three stay listed, and the VM driver that follows Q1's strength is the planned fix.

With the first cut (2 um Q3, no CC, 4 um units, 5 uA slow setting) every row held at every crossing. The start-up bench then first failed at the two 1.32 V ss crossings, because its reference for PD came from an operating point that had fallen to a dead state (see the start-up bench above).

## Real-number model

The real-number model now writes each inner node of the pixel as its charge balance. PD, V1, VPL and VB are its states, and the capacitances between them times their rates equal the currents of Q5, Q6, Q2, Q1, Q4 and Q3, each device with a law measured on its leaf cell at the bench's corner. The old model held V1 on a second-order receptor response and took VB as V1's DC image through the pair, which served the small-signal corner but not a decade step (design review R35): at tt and the middle setting it peaked at 1.026 V against the transistors' 0.884 V and settled in 561 us against 45 us.

### Equations

| Node | Current into the node | Capacitance |
|---|---|---|
| PD | I5 - I_ph | C_PD to ground, C_M (Q2's gate to drain) to V1 |
| V1 | I6 - I2 - I1 | C_V1 to ground, C_M to PD, C1 to VPL, CC to VB |
| VPL | I1 | C1 to V1, CT - C1 to ground |
| VB | I4 - I3 | CC to V1, C_VB to ground |

| Device | Law |
|---|---|
| Q5 | I5 = I_S5 F(x5), x5 = X5 + (VPL - VPL_1N)/S5 - (PD - PD_1N)/U5, with X5 so that I5 is 1 nA at the adapted point |
| Q6 | I6 = I_AMP (1 - (V1 - VPL_1N)/VE6) (1 - exp(-(VDD - V1)/U6)) |
| Q2 | I2 = I_AMP F(X2 + (PD - PD_1N)/U2)/F(X2) (1 + (V1 - VPL_1N)/VE2) (1 - exp(-V1/U_T)) |
| Q1 | I1 = G U / F'(xa) [F(xa + d/U_F - s) - F(xa - d/U_R - s)] + I_LEAK, with d = V1 - VPL, s = (VB - VB_rest)/V_G, xa = ln(G U/I_S1) and 1/U = 1/U_F + 1/U_R |
| Q4 | I4 = I_S4 F((V1 - VT4)/U4G - VB/U4S) |
| Q3 | I3 = I3_REF exp((VB - VB_REF)/U3 - (VM - VM_REF)/U3M) |

F(x) = ln^2(1 + e^(x/2)) is the EKV interpolation from weak to strong inversion. G is Q1's conductance at VPL with its gate at the pair's rest VB_rest, where Q4 and Q3 balance with V1 at VPL, and it is fitted over VM and the backgrounds as before. Q1's law is therefore exact in the small signal, a VB away from its rest scales it by exp(-(VB - VB_rest)/V_G), and it bends into strong inversion at I_S1. OUT follows V1 through the follower's gain, offset and pole, as before.

On each rising clock edge the four nodes take one BDF2 step over the time since the last edge, read from $realtime, so any clock period works and a clock that changes its period works too. A step more than twice the last one takes backward Euler, because variable-step BDF2 loses stability above a ratio of 2.4. Newton solves each step, starting from the straight line through the last two states, and it takes 1.15 iterations a clock on the decade steps. PD and VB each hang on one other node, so they are eliminated first and a 2-by-2 system in V1 and VPL is left. In reset the model solves its DC point, the adapted state, and stops with $fatal if it finds none. A photocurrent outside the 10 pA to 100 nA of the front end's characterised law (zero or less included) is reported once with $warning and held at the range's edge. Q1 and the pair were characterised at 100 pA to 10 nA, and G is extrapolated in VPL beyond them. The model lints clean with `verilator --lint-only -Wall` and compiles without warnings in `iverilog -g2012 -Wall`.

### Characterisation

Every deck runs at the bench's corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, on the leaf cells.

| Parameters | Deck | Fit |
|---|---|---|
| VPL_1N, PD_1N | front.sp, adapted law from 10 pA to 100 nA | the adapted point at 1 nA |
| S5, U5, I_S5 | front.sp, Q5's gate swept with PD held at PD_1N, then its source with VPL at VPL_1N | EKV fit: a golden search over ln I_S with the exponent's coefficients by least squares inside |
| I_AMP, VE6, U6 | front.sp, V1 swept from rail to rail with PD held at PD_1N | Q6's current and slope at VPL_1N, and its knee 0.12 V below VDD |
| U2, I_S2, VE2 | the same at nine PD levels from PD_1N - 0.1 V to + 0.1 V | EKV fit of Q2 at V1 = VPL_1N, and its Early voltage at PD_1N |
| C_PD, C_V1, C_M | front.sp, the receptor's AC at 100 pA, 1 nA and 10 nA (unchanged) | Newton on the model's own linear response, so that it has the transistors' natural frequency and damping at 1 nA and their damping at 10 nA |
| G_REF, K_VM, K_VM2, K_VPL, K_VPL_VM, I_LEAK | adapt.sp, V1 swept over VPL +- 0.6 V at each setting and background | as before |
| V_G | the same sweeps | ln G against VB at rest over the settings, one intercept a background |
| U_F, U_R | the middle setting at 1 nA | the current scaled back to VB at rest, at +0.1 V and -0.3 V |
| I_S1 | all nine sweeps, 0.25 V to 0.6 V either side of VPL | golden search |
| I_S4, VT4, U4G, U4S, I3_REF, U3, U3M, VB_REF | adapt.sp, the pair's current through VM in the same sweeps | Q3 by least squares in VB and VM, Q4 by EKV fit |
| CC, C_VB | adapt.sp, AC of VB against V1 at 1 nA and the middle setting, plus pixel 0's VB wiring from the extraction | VB over V1 far above the pair's pole gives CC over the total, and the pole gives the total |

At tt (`signoff sim signoff/ardlam.toml model --corner tt`, VM from ardlam_vmdrv) the fits leave an rms error in ln I of 0.043 for Q5, 0.011 for Q2 and 0.040 for Q4. The calibration gives C_PD 222 fF (the bench's photodiode alone is 100 fF), C_V1 41.5 fF and C_M 4.3 fF. The model's receptor then has 13.15 kHz and a damping of 1.19 at 100 pA (transistors 12.99 kHz and 1.24), and 130.9 kHz at 10 nA (134.8 kHz). CC comes out at 77 fF and C_VB at 10 fF, each with pixel 0's wiring. The bench refuses a law sweep whose VPL is more than 1 mV from its background's adapted level.

### The step comparison

benches/model/steps.sp applies the adapt bench's steps to the extracted tile: pixel 0 adapted for 100 us, then a 10 us linear edge up from 100 pA or down from 10 nA to 1 nA, with the neighbours at the starting background. At the middle and fast settings the time step is held at 0.2 us over the whole record, which ends 2.1 ms after the step. The slow setting settles in about 4 ms and needs a 20 ms record, so there the bench writes a grid of breakpoints 0.2 us apart over the first 2 ms into steps_timing.inc, and the time step is 20 us beyond it. The model runs the same stimulus in Icarus (model/ardlam_step_tb.sv) on a 0.2 us clock that slows to 5 us after 2 ms at the slow setting.

model::step_figures reads V1 at the step, V1's extreme in the edge's direction, and the times after the step from which OUT and V1 stay within 10 mV of their last samples. It refuses a record that ends before its stop time, one whose OUT moves by more than 2 mV over its last quarter, one that settles only in its last quarter, a V1 that swings further against the edge than with it, and a garbled sample. The bench prints the figures for each direction and setting, and the worst peak error and settle ratio as step_peak_error_pct and step_settle_ratio, which the project rows model_step_peak (at most 10 %) and model_step_settle (at most 2) judge at tt.

### Result

`signoff sim signoff/ardlam.toml model --corner tt`, the model against the extracted tile, both with VM from ardlam_vmdrv at each setting (0.352, 0.275 and 0.198 V). The excursion is V1's peak less its level at the step. Settling is to 10 mV of the last sample, counted from the step.

| Setting, step | V1 peak, transistors / model (V) | Excursion, transistors / model (V) | Peak error | OUT settles, transistors / model (us) | Ratio | V1 settles, transistors / model (us) |
|---|---|---|---|---|---|---|
| slow, up | 0.9897 / 0.9906 | +0.4753 / +0.4727 | 0.55 % | 2832 / 3010 | 1.06 | 3032 / 3230 |
| slow, down | 0.2569 / 0.2465 | -0.4153 / -0.4270 | 2.81 % | 2132 / 2115 | 1.01 | 2352 / 2350 |
| middle, up | 0.9280 / 0.9263 | +0.4126 / +0.4086 | 0.98 % | 606 / 684 | 1.13 | 668 / 747 |
| middle, down | 0.2662 / 0.2593 | -0.4061 / -0.4142 | 2.00 % | 559 / 539 | 1.04 | 626 / 608 |
| fast, up | 0.8656 / 0.8607 | +0.3501 / +0.3430 | 2.01 % | 101.9 / 51.6 | 1.97 | 122.1 / 66.4 |
| fast, down | 0.2744 / 0.2714 | -0.3978 / -0.4021 | 1.08 % | 159.3 / 142.4 | 1.12 | 179.5 / 163.0 |

The worst peak error is 2.81 % (slow, down) and the worst settle ratio 1.97 (fast, up), against 10 % and 2. The corner at 1 nA is in the same run, where model_highpass judges the set that the bench has just characterised and model_shipped_highpass judges the committed tt set and the module's defaults:

| Setting | Model (Hz) | Transistors (Hz) | Error |
|---|---|---|---|
| slow | 99.7 | 100.1 | 0.43 % |
| middle | 325.5 | 330.8 | 1.62 % |
| fast | 1137 | 1168 | 2.62 % |

The committed set and the defaults give the same corners as the fresh set. The worst, 2.62 %, meets the limit of 15 % and the design target of 5 %. At ss_cold and ff_hot (`signoff sim signoff/ardlam.toml model --corner ss_cold` and `make model-params`, the same bench at those corners, which compares the corner but runs no steps) the errors are 2.34, 0.66 and 1.75 % (model 59.1, 197.3 and 703 Hz) and 1.54, 2.23 and 3.57 % (model 221.2, 738.7 and 3302 Hz).

Note that the settle time is a sensitive figure, and the fast setting's step up sits at 1.97 against 2: the model's OUT stays within 10 mV from 52 us after the step, the transistors' from 102 us. Where V1 lands after its fast recovery, within a few millivolts of the band's edge or outside it, decides whether OUT settles then or only with the small-signal tail.

### Attempts

Attempts 1 to 5 were run in an exploration script outside the repository, which carried the model's equations in Python with the same characterisation at tt, against records of the steps deck at tt with a 0.2 us time step (the slow setting's settling from a 30 ms record at a 20 us step).

Each cell gives the peak error and the settle ratio.

| # | Change | Slow, up | Slow, down | Middle, up | Middle, down | Fast, up | Fast, down |
|---|---|---|---|---|---|---|---|
| 1 | The old structure with Q1's law fitted over +-0.6 V and VB a state with CC, the charge path outside the receptor | 2.5 %, 1.12 | 11.9 %, 1.35 | 4.7 %, 10.5 | 11.3 %, 2.71 | 4.9 %, 6.49 | 11.3 %, 3.22 |
| 2 | The same with the charge path through the receptor, as in the old model | not run | not run | V1 swings between the rails | 20.0 %, 1.36 | not run | not run |
| 3 | Nodes PD and V1 with the front end's device laws, C_PD and C_V1 from the receptor's frequency and damping at 1 nA, backward Euler on a 0.2 us clock | not run | not run | 2.8 %, 4.96 | 1.8 %, 1.34 | not run | not run |
| 4 | C_M added and fitted to the damping at 10 nA | 0.4 %, 1.05 | 2.5 %, 1.01 | 0.1 %, 3.89 | 0.5 %, 1.56 | 0.1 %, 1.46 | 0.3 %, 1.77 |
| 5 | BDF2 in place of backward Euler | 0.0 %, 1.04 | 1.8 %, 1.12 | 0.3 %, 1.20 | 0.4 %, 1.09 | 0.2 %, 1.11 | 0.6 %, 1.17 |
| 6 | Attempt 5 in SystemVerilog, in the bench (kept) | 0.04 %, 1.03 | 1.74 %, 1.01 | 0.33 %, 1.21 | 2.02 %, 1.10 | 0.28 %, 1.10 | 2.03 %, 1.15 |

In attempt 1 V1 fell from its peak as soon as Q1 moved charge, while in the transistors V1 stays near its peak for 5 us and VPL overshoots its final level by 14 mV, because Q1's current lands on VPL and reaches V1 only through Q5, PD and Q2. The model then delivered its charge too late and crept back over 0.4 ms. Filtering the charge path as the old model did (attempt 2) put the exponential Q1 behind a 4 us lag, and V1 oscillated between the rails. Attempt 3 followed the transistors' waveforms within 10 to 20 mV but could not match the receptor's damping at 100 pA and 10 nA (0.46 and 1.80 against 1.12 and 1.17). The damping rises towards both ends of the range, as a PD term in the square root of the current and a V1 term in its inverse, and only a Miller capacitance between PD and V1 gives the V1 term its size (attempt 4, which predicts 1.08 at 100 pA). The middle setting's step up still had V1 8 mV above its final level at 40 us, where the transistors are 13 mV below it. On a 0.05, 0.1, 0.2 and 0.4 us clock backward Euler gave that step's settling as about 60, 77, 161 and 175 us, so its numerical damping of the receptor's ringing was the cause, and BDF2 (attempt 5) gives 34 us on every clock from 0.05 us to 1 us.

### Bench and model failures on the way

**Control vectors do not survive a reset.** The first +-0.6 V sweep in adapt.sp set its end with `let stop = v(vdd)` after `reset`. The vector belonged to the previous plot, and all nine sweeps silently kept the first background's VPL of 0.516 V. Numbers that cross a reset now go through `.csparam` (the supply) or a shell variable (`set pd_1n = "$&pd_now"`), and the bench checks each sweep's VPL.

**A breakpoint grid for the slow setting.** The first steps deck paced the solver with a 0.2 us PULSE with a pulse count, and its record showed the coarse step again after the first period, so this deck writes its grid as a piecewise-linear source of 10001 points. The adapt bench's PULSE, with four corners 0.2 us apart in each period, does hold the step, which post_adapt checks on every record. Each breakpoint cuts the next step to a tenth of the interval, so the grid costs about four solver points every 0.2 us (44 s for 2 ms of the tile against 12 s with a 0.2 us maximum step), and only the slow setting, whose record is ten times longer, uses it. A coarse run at a 20 us step cannot stand in for the record's tail, because at the slow setting it differed from the fine one by 24 mV 50 us after the step and still by 3.3 mV at 2 ms.

**Icarus and Verilator.** Icarus 13 has no unpacked-array ports on tasks and no output arguments on functions, and it warns about reals in `always_ff`, while Verilator has no `$abs`. The model passes scalars to tasks, keeps its state in a plain `always` block and has its own `magnitude` function.

**The first SystemVerilog version took 1.2 ms a clock in Icarus.** It solved the Newton step with loops over a 4-by-5 array and balanced the pair with four Newton steps inside each evaluation. The elimination written out for the circuit's structure, the straight-line start and a single correction of VB's rest in each iteration brought it to about 0.12 ms a clock.

**The corner measurement's clock rule.** The corner's runs put the clock at a 64th of the period and at most tau/200, and waited at least 3 tau, which the old model's backward Euler needed. With BDF2 a 64th of the period is enough. Above the corner the start-up transient leaks into the lock-in by (f_corner/f)^2 only, so the wait is tau ln(1e4 min(1, (f_corner/f)^2)) plus 50 us and four periods for the receptor. At the middle setting this gives 726.04 Hz in 15 s of Icarus against 728.30 Hz in 164 s with the old rule, and the three settings' corners take about 40 s at tt instead of about 6 minutes.

**The delivered set read the fresh one.** The first run of the comparison on the committed tt set gave exactly the fresh set's corners, because iverilog finds an include in the working folder before its -I path, and the bench's run folder holds the fresh ardlam_params.svh. Each delivered set now runs in a folder of its own (shipped_file, shipped_defaults), and on the old files the row then failed as it should (94.5 to 97.0 %).

**A NaN passed the sample check.** `string is double` accepts `nan`, so the first model::step_figures tested every sample itself. The shared sample check, measure::CheckSeries, now refuses nan and inf for every measurement (tests/model.test, step-6).

### The planted circuit fault

tests/cases/faults/c1_plate_on_vss.patch wires the second C1 unit's bottom plate to VSS in the divider and in the layout, so C1 is one unit and Cd is 24. The [[fault]] entry rebuilds everything (make all) and the midband_gain row catches it. The model follows the fault, because its C1 comes from the faulty divider. The runs below are `signoff sim signoff/ardlam.toml model --corner tt` and `signoff sim signoff/ardlam.toml hipass --corner tt --samples 0` in a patched clone after `make all`, so the transistors' figures are on the faulty tile's extraction. They were run before the pixel moved onto ardlam_vmdrv, with the bench's rsil generator on VM, and have not been repeated since.

| | C1 (model) | Corner at 1 nA, slow / middle / fast, model (Hz) | The same, transistors (Hz) | fhp_error_pct | Midband gain (transistors, tt) |
|---|---|---|---|---|---|
| As designed | 151.4 fF | 75.2 / 726.0 / 969.9 | 75.6 / 712.2 / 992.3 | 2.26 % | 9.89 to 10.75 |
| C1 plate on VSS | 76.0 fF | 125.4 / 1143.9 / 1511.6 | 126.3 / 1159.1 / 1534.2 | 1.48 % | 16.25 to 17.53 |

fhp_error_pct does not catch the fault, as expected. The corner rises by 1.6 times, not 2, because the amplifier's finite gain puts a fixed part of CT beside C1. On the decade steps the faulty model stays within 2.1 % of the faulty transistors' peaks and within a settle ratio of 1.04 at five of the six steps, but after the slow setting's step up the model settles in 39 us against the transistors' 417 us, so model_step_settle reads 10.6 there. With C1 halved V1 lands near the edge of the 10 mV band after its fast recovery, which is the sensitivity described under the result above.

### Parameters for a chip simulation

`make model-params` runs `signoff sim signoff/ardlam.toml model --corner C` at tt, ss_cold and ff_hot one after another and copies each run's ardlam_params.svh to model/params/ardlam_params_C.svh. Each file's first line says that it was generated by scripts/model_bench.tcl at that corner, and each is a named parameter list, placed in a chip simulation as

```
ardlam_pixel #(
`include "ardlam_params_ss_cold.svh"
) pixel (.clk(clk), .rst_n(rst_n), .iph(iph), .vm(vm), .out(out));
```

with model/params on the include path. The same target writes the tt file's figures into the model's defaults (scripts/model_defaults.tcl), and tests/model.test checks that they agree and that the model holds its adapted state with every corner's file. At tt the model bench also runs the corner at 1 nA on the committed tt file and on the defaults, and the project row model_shipped_highpass holds both to 15 % of the extracted tile, so a design change that moves the corner fails CI until the sets are written again.

| Test (tests/model.test) | What it checks |
|---|---|
| step-model-1, step-model-2 | The decade steps at the middle setting on the defaults stay within 10 % and a factor of 2 of the transistors' figures, and V1 does not ring more than 0.1 V past its final level |
| clock-1, clock-2 | A 0.5 us clock, a clock that slows from 0.2 us to 5 us and a 0.02 us clock give the 0.2 us clock's response within 3 mV |
| range-1, range-2, range-3 | A photocurrent of zero, below zero and above 100 nA is reported exactly once and held at 10 pA or 100 nA |
| corners-1, corners-2, corners-3 | The committed files' first lines, the adapted state with each, and the defaults against the tt file |

### Outside CI

`make model-plots` runs the model bench at tt, then two seconds of a bar 1.5 times the 1 nA background drifting across the pixel at each setting (model/ardlam_scene_tb.sv in Icarus), and the corner against VM at the three backgrounds. `make model-rows` puts the locked rows' stimuli on the model for the datasheet.

### Run time

At tt the model bench took 5 min 8 s in its last run (`time signoff sim signoff/ardlam.toml model --corner tt`, alone on the machine), of which about 170 s is the steps deck on the extracted tile, 12 s the model's steps in Icarus, 24 s the fresh set's corners and 66 s the corners of the committed set and the defaults in Icarus. `make model-params` took 6 min 4 s for the three corners. tests/model.test takes 20 s (`time tclsh tests/model.test`).

## Bench resolution and record coverage

### The adapt bench's time step

The adapt bench ran `tran 20u 300m`, and ngspice's truncation-error control then took steps of 3.5 to 6 us through the recovery after each decade step, whose time constant is about 10 us. The 63 % point fell between two or three samples, and the waveform itself was wrong: at tt, the middle setting and the step up, V1 40 us after the step read 0.538 V against 0.580 V with the step held to 0.1 us, and the time constant read 11.1 us against 10.2 us. The deck now holds the step to 0.2 us for 2 ms after each step with a PULSE source on a node of its own (vpace), whose corners are breakpoints 0.2 us apart, and keeps the 20 us step for the rest of the 300 ms record. measure::adapt_tau now fails when fewer than ten samples lie strictly between the start of the recovery and its 63 % point, and post_adapt fails when the record does not reach its stop time or when two samples within 2 ms after the step are more than 0.2 us apart. The deck writes the stop time, the fine step and its span into adapt_meta.txt.

We compared ways of pacing the solver on one case (tt, middle setting, step up), in exploration decks made from the run.sp of `signoff sim signoff/ardlam.toml adapt --corner tt --samples 0`, on the extracted tile. The reference is the same case with tmax at 0.1 us up to 4 ms.

| Pace | Solver iterations | Widest step in the 2 ms | tau (us) | Worst V1 error |
|---|---|---|---|---|
| None (20 us print step) | 30068 | 6 us | 11.10 | 44 mV |
| PULSE breakpoints every 0.2 us (kept) | 117846 | 0.2 us | 10.21 | 0.5 mV |
| XSPICE square oscillator with 0.2 us ramps (temporary breakpoints) | 50278 | 0.2 us | 10.68 | 15 mV |
| 1.25 MHz sine on an isolated 1 pF (truncation error) | 89860 | 0.18 us | 10.20 | 0.5 mV |

Permanent breakpoints cost about four solver steps each, because ngspice cuts the step to a tenth after every breakpoint and then lets it double. XSPICE's temporary breakpoints avoid that cut, but every step that lands on one restarts at backward Euler, which at 0.2 us puts V1 15 mV off and the time constant 4.6 % long. A sine on a capacitor keeps the trapezoidal rule and saves a quarter of the iterations, but it bounds the step only through the truncation-error estimate (a 500 kHz sine that started on the step's breakpoint was sampled at whole periods and let 1 to 4 us steps through), so we kept the breakpoints, which bound the step by construction.

The adapt bench takes 277 s of ngspice at tt against about 100 s before, and 329 s and 320 s at ss_cold and ff_hot against 79 s and 76 s (run folder times, with other jobs on the machine). Over the three corners of a CI run that is about 11 more CPU minutes.

With the resolved step the time constants change as follows (extracted tile, `signoff sim signoff/ardlam.toml adapt --corner CORNER --samples 0`, before with the 20 us deck of the same design).

| Corner | tau_up, slow / middle / fast (us), before | after | tau_down (us), before | after | tau_ratio, before | after |
|---|---|---|---|---|---|---|
| tt | 16.4, 11.1, 10.8 | 14.4, 10.2, 9.78 | 14.0, 11.4, 11.1 | 12.4, 10.5, 10.4 | 1.18, 1.02, 1.03 | 1.16, 1.03, 1.07 |
| ss_cold | 566, 12.1, 11.1 | 574, 11.5, 10.4 | 11.6, 11.9, 11.8 | 11.2, 9.38, 9.30 | 49.0, 1.01, 1.07 | 51.1, 1.22, 1.12 |
| ff_hot | 13.8, 12.5, 12.1 | 13.6, 10.4, 10.1 | 250, 24.7, 22.8 | 287, 24.7, 21.8 | 18.0, 1.97, 1.89 | 21.0, 2.36, 2.16 |

The symmetry row stays unmet, and ff_hot now misses it at the middle and fast settings as well (2.36 and 2.16).

### Recovery figures

Beside tau_ratio, post_adapt prints for each direction (up, down) and setting (slow, mid, fast) three datasheet figures, which no row judges.

| Figure | Definition |
|---|---|
| blind_EDGE_SETTING_ms | Time from the step (1 ms, the start of its 10 us edge) until V1 stays within 3 mV of its final value, with the entry into the band interpolated |
| tail_EDGE_SETTING_ms | Time constant of a straight-line fit of ln\|V1 - final\| after the extreme. The fit starts where V1 is within 50 mV of its final value and no longer crosses it, at its largest distance from it there, and stops at the last sample at least 1 mV away. The 1 mV lower bound keeps the fit above the error of taking the last sample as the final value. |
| overshoot_EDGE_SETTING_mv | How far V1 goes past its final value after the extreme, on the side opposite to the first swing, and zero when it never does |

The final value is the last sample of the 300 ms record. measure::blind_time fails when V1 still moves by more than a fifth of its band over the last quarter of the record, and measure::tail_tau fails with fewer than ten samples in its span or a record shorter than five of its time constants after the span starts. Every fit on the bench's records below had between 625 and 31592 samples.

| Corner | Setting | Edge | tau (us) | blind (ms) | tail (ms) | overshoot (mV) |
|---|---|---|---|---|---|---|
| tt | slow | up | 14.4 | 6.73 | 1.92 | 0.0 |
| | | down | 12.4 | 6.95 | 2.07 | 0.0 |
| | mid | up | 10.2 | 0.061 | 0.200 | 16.0 |
| | | down | 10.5 | 0.540 | 0.231 | 0.0 |
| | fast | up | 9.78 | 0.278 | 0.164 | 31.2 |
| | | down | 10.4 | 0.382 | 0.175 | 0.0 |
| ss_cold | slow | up | 574 | 11.6 | 3.27 | 0.0 |
| | | down | 11.2 | 10.8 | 3.41 | 0.0 |
| | mid | up | 11.5 | 0.655 | 0.270 | 0.0 |
| | | down | 9.38 | 0.374 | 0.251 | 2.4 |
| | fast | up | 10.4 | 0.303 | 0.196 | 1.9 |
| | | down | 9.30 | 0.201 | 0.181 | 6.5 |
| ff_hot | slow | up | 13.6 | 3.27 | 0.948 | 0.0 |
| | | down | 287 | 3.96 | 0.996 | 0.0 |
| | mid | up | 10.4 | 0.352 | 0.136 | 46.4 |
| | | down | 24.7 | 0.572 | 0.141 | 0.1 |
| | fast | up | 10.1 | 0.329 | 0.107 | 60.4 |
| | | down | 21.8 | 0.444 | 0.110 | 0.1 |

Overshoots printed below 0.01 mV are shown as 0.0. The tails agree with the small-signal corners at 1 nA, for example 0.20 to 0.23 ms at tt and the middle setting against 1/(2 pi 712 Hz) = 0.22 ms. The undershoot after the step up at tt and the middle setting is 16.0 mV, against 55.9 mV in the 20 us record of the same design (53 mV in design review R33), so most of that figure was the coarse step. It is largest at ff_hot after the step up, 46 and 60 mV at the middle and fast settings, more than a 0.15 contrast step gives at OUT. The design targets are a blind time of 5 ms or less each way at the slow setting and an overshoot under half the contrast response (about 20 mV). The slow setting misses the first at tt (6.7 and 7.0 ms) and ss_cold (11.6 and 10.8 ms) and meets it at ff_hot (3.3 and 4.0 ms), and the overshoot misses the second after the step up at tt's fast setting (31 mV) and at ff_hot's middle and fast settings. Both come from Q1's strength at a fixed VM, which the VM driver is to make follow a bias current. The figures of the whole run are the same as these (`signoff run signoff/ardlam.toml`).

Beside V1's overshoot, post_adapt prints the overshoot at OUT for each edge and setting (out_overshoot_EDGE_SETTING_mv), counted from OUT's own extreme in V1's swing direction, so the follower's lag of 0.2 to 0.3 us stays out of the figure. The larger of the two edges is printed once per setting as out_overshoot_mv, which the project row out_overshoot judges against 12.5 mV, half the specification's contrast floor. OUT overshoots about 0.86 times V1's figure. The row is missed after the step up at the middle and fast settings, with 13.8 and 27.0 mV at tt and 39.9 and 51.8 mV at ff_hot, and met at ss_cold with 5.6 mV at most (`signoff sim signoff/ardlam.toml adapt --corner CORNER --samples 0`, extracted tile). Most of it is CC: with pixel 0's CC removed from the extraction, V1's undershoot at ff_hot falls from 46.4 to 13.3 mV (middle) and from 60.4 to 28.0 mV (fast). CC's size and the servoed VM are the levers, and no attempt at this row has been run yet.

### Contrast against edge time

The gain of about 10 holds for fast edges only, because the pixel adapts during a slow one. `make edge-plot` runs char/plots/edges.sp at tt on the extracted tile (plain ngspice on build/extracted/ardlam_tile.spice, as the other plot decks) for edge times of 10 us to 10 ms at each setting, and draws doc/plots/edges.png. Peak excursion of OUT at 1 nA for a 0.15 contrast step, up / down, in mV:

| Edge time | slow | middle | fast |
|---|---|---|---|
| 10 us | 44.4 / 44.4 | 43.3 / 43.5 | 42.8 / 43.2 |
| 30 us | 42.9 / 42.6 | 39.9 / 40.6 | 38.9 / 39.9 |
| 100 us | 41.7 / 41.4 | 33.7 / 35.6 | 31.3 / 33.9 |
| 300 us | 39.7 / 39.6 | 23.2 / 26.5 | 19.9 / 23.4 |
| 1 ms | 33.7 / 34.7 | 11.4 / 13.6 | 9.6 / 11.4 |
| 3 ms | 22.8 / 25.4 | 6.5 / 7.4 | 5.9 / 6.6 |
| 10 ms | 11.8 / 12.0 | 4.9 / 5.0 | 4.7 / 4.8 |

The 10 us point of the middle setting (43.34 mV) equals the function bench's figure, every peak falls at the end of its edge, and every operating point converged without the transient fallback. The settings are still the bench generator's.

### Records that cover what they read

Every post script now checks the span of its records and fails otherwise.

| Script | Check |
|---|---|
| post_adapt | Each record ends at the deck's stop time, its samples lie at most 0.2 us apart for 2 ms after the step, and each time constant has ten samples before its 63 % point and each tail ten samples in its fit |
| post_tuning | Each record ends at the deck's stop time, and each time constant has ten samples before its 63 % point |
| post_startup | The record ends at the deck's stop time (startup_meta.txt) |
| post_hipass | measure::band_coverage on each record: below the plateau the response falls 3 dB under it and the lowest decade is flat within 0.1 dB (midband_gain takes its floor from the first point), and above the plateau it falls 3 dB under it again |
| post_loop | Each sweep starts at or below 10 Hz, where the amplifier gain is read, and ends at least a decade above its crossover |

The two cut records of design review R34 are kept in tests/cases/records with their whole records (`signoff sim signoff/ardlam.toml hipass --corner tt --samples 0` and `startup --corner tt --samples 0`, extracted tile). The 1 nA middle-setting AC record cut to 120 lines ends at 794 Hz and read 405.8 Hz against the whole record's 712.2 Hz with the previous scripts, and the start-up record cut to 100 lines ends at 56.2 us and read settle_ms = 0.0316. Both now fail, and both whole records pass. With the checks in place, hipass, startup, loop and tuning pass at tt, ss_cold and ff_hot (`signoff sim signoff/ardlam.toml BENCH --corner CORNER --samples 0`). measure::highpass itself is unchanged, and the model bench makes the same check on its AC records of the pixel. The sample check shared by every measurement now also refuses nan and inf, which Tcl's string is double lets through (records read from files never held them, because measure::read_table refuses them already).

### Tuning bench

The ten-sample rule would have failed the tuning bench's fast setting at tt, where the 20 us step left six samples before the 63 % point of a 0.114 ms recovery. The tuning deck now holds the step to 2 us for 2 ms after its step in the same way, which gives 166 to 301 samples there, and costs about 3 s a corner (30.9 s against 27.9 s at tt). The figures move with the resolution: tau_slow, tau_fast and tau_range read 1.604 ms, 0.1143 ms and 14.04 at tt against 1.554 ms, 0.1142 ms and 13.61 before, 2.90 ms, 0.135 ms and 21.6 at ss_cold, and 0.790 ms, 0.0736 ms and 10.7 at ff_hot (`signoff sim signoff/ardlam.toml tuning --corner CORNER --samples 0`, extracted tile).

The project's tests take about 3 s longer (tests/measure.test, post.test, post_loop.test and post_startup.test).

## Simulator tolerances

ngspice's abstol of 1 pA is as large as Q1's whole current at the slow setting and 100 pA, so we ran hipass and adapt at tt and ss_cold once more with abstol and chgtol ten times tighter (1e-13 A and 1e-15 C, gmin unchanged at 1e-15 S). `make tolerance` makes both runs of each pair, the tight one from a copy of signoff/ardlam.toml with only its options line changed. The configured figures below come from `signoff run signoff/ardlam.toml`, the tight ones from `signoff sim build/tolerance/ardlam_tight.toml BENCH --corner CORNER --samples 0`, both on the extracted tile.

| Figure | tt, configured | tt, tight | ss_cold, configured | ss_cold, tight |
|---|---|---|---|---|
| fhp_100p_slow_hz | 18.138 | 18.138 | 10.233 | 10.233 |
| fhp_1n_slow_hz | 75.628 | 75.628 | 44.580 | 44.580 |
| midband gain, least to greatest | 9.8916 to 10.749 | 9.8916 to 10.749 | 9.9556 to 10.883 | 9.9556 to 10.883 |
| V1 - VPL at 100 pA, slow setting (mV) | | | 7.92 | 7.66 |
| tau_up_slow_ms | 0.014398 | 0.014398 | 0.57394 | 0.57395 |
| tau_down_slow_ms | 0.012400 | 0.012398 | 0.011225 | 0.011225 |
| blind_up_slow_ms, blind_down_slow_ms | 6.729, 6.952 | 6.729, 6.947 | 11.572, 10.766 | 11.582, 10.766 |
| tail_up_slow_ms, tail_down_slow_ms | 1.919, 2.072 | 1.919, 2.072 | 3.265, 3.410 | 3.269, 3.410 |
| tau_ratio, worst of the settings | 1.161 | 1.161 | 51.129 | 51.129 |

Every figure moves by less than 0.1 %, and the operating point at 100 pA and the slow setting at ss_cold by 0.26 mV of V1 - VPL, so the configuration keeps ngspice's default abstol and chgtol.

## VM driver

Every pixel's pair returns its current into VM, 1 to 13 nA a pixel adapted and 2 to 16 uA for a whole 16-by-16 array for a short time after the scene brightens by a decade. ardlam_vmdrv (xschem/ardlam_vmdrv.sch) holds VM for the array with two loops. A fast local regulator, an OTA driving a sink on VM, holds VM at the voltage of its reference node X. A slow servo moves X until 32 replica Q1s, at the adapted state of a replica front end fed a fixed 1 nA reference photocurrent (IPHREF), carry IM/32. The corner at 1 nA then follows the bias current IM rather than process, temperature and supply. The replica's photocurrent is a bench current of its own, because a reference that scaled with IM would shrink a 15:1 span of IM to under 3:1 of tuning (design review R43).

| Part | Devices | Size | Why |
|---|---|---|---|
| Replica front end | M6R (gate VU), M2R, M5R with its gate on V1R | 1u/2u, 4u/12u, hv 2.25u/3u | The front end's sizes, adapted as a pixel is at DC (VPL equal to V1). IPHREF is its photodiode node |
| Replica loop compensation | CF, MIM from V1R to IPHREF | 10 um x 10 um | Q5 on V1 directly has the loop gain that the divider takes away in a pixel, and a step overshot by 18 % without it |
| Replica pair | M4R, M3R diode with its source on VM | 0.15u/16u, lv 0.5u/8u | The re-biased pair below. M3R sits on VM itself, so the replica sees the line that the array sees |
| Replica Q1s | Q1R1 to Q1R32, wells on VDD | 0.15u/0.2u each | Q1's size. One Q1 of 0.03 um^2 varies 1.7 times for one sigma; 32 average that to 1.1 |
| Replica current to X | MD, MN (hv nMOS) and MPD, MPO (hv pMOS) | 1u/2u and 1u/4u | Two 1:1 mirrors, within 0.5 % from 50 pA to 1 nA at the three corners. Thick oxide keeps both diodes in saturation: a thin-oxide nMOS diode sat at 1.6 mV, and a thin-oxide pMOS diode 40 mV below VDD at ff and 70 C |
| IM mirror and tilt | MI (hv, m=32, diode on IM), MK (hv) and MKT (hv, m=2) in parallel | 1u/2u, 1u/3.5u, 0.3u/0.45u | X is discharged by about 1.8 IM/32 at tt. MKT is short and narrow, so its threshold falls faster with temperature and the fast process than MI's, and the share of IM that reaches X rises 2.2 to 2.5 times at ff_hot and falls to 0.57 at ss_cold (below) |
| Servo integrator | CX on X | 10 um x 10 um MIM | Crossover 0.9 to 16 kHz from the slow to the fast setting, well below the regulator |
| OTA | MT tail (m=8 on VU), MA and MB (wells on their sources), ML and MLO | 1u/2u, 1u/0.5u, 1u/4u | 320 nA of tail. A small input pair, because MB's gate current loads X |
| Sink | MS | 3u/0.5u | 0 to 16 uA. Narrow, so its gate stays above 0.13 V at light load at ff_hot and the OTA's load keeps its gain |
| Pull-up | MU (m=14 on VU) | 1u/2u | 560 nA standing into VM, so the sink never starves |
| Compensation | CC with RZ (rhigh) from the OTA's output to VM | 13 um x 13 um, about 536 kOhm | Miller compensation with the zero under VM's pole |
| Decoupling | CD on VM | 20 um x 20 um, about 600 fF | Only for the margin of the tile alone at ss_cold (44 deg at 27 MHz without it) |

The driver's MIM adds up to about 770 um^2, of which CD is 400 um^2. A capacitor alone would need about 60 pF (some 40,000 um^2) to hold the 0.3 nC of a whole-array step within 5 mV.

The settings are IM values, the same at every corner: 2.2, 7.4 and 26 nA (slow, middle, fast), each through 10 kOhm with 1 pF on the pin. Every pixel bench takes VM from the driver (benches/include/ardlam_bench.spice, bench_vmdrv) with bench_array standing for the other 252 pixels of the array at the bench's background: the front end, divider, Q1 and pair as kit devices with m=252, 252 times the photocurrent and photodiode capacitance, and 15 fF of line a pixel. The start-up deck writes the driver out, so that IM ramps with the supply as the reference currents do.

### Benches and rows

| Bench | What it does |
|---|---|
| vmdrv_load | DC sweep of a bench current of 0 to 5 uA into VM with 4 pF on the line, at each setting |
| vmdrv_step | bench_array (kit devices of the front end, divider, Q1 and pair with m=256, 256 times the photocurrent and photodiode capacitance, 15 fF of line a pixel) stepped a decade with 10 us edges, 100 pA to 1 nA at the slow and middle settings and 1 nA to 10 nA at the fast one. It also reads the driver's own supply current |
| vmdrv_loop | Command bench (scripts/vmdrv_loop.tcl). It cuts the supplied ardlam_vmdrv at the gate of the OTA input on VM (regulator) and at the source of the replica diode on VM (servo), injects both ways there (Tian) and solves the margin in scripts/post_vmdrv_loop.tcl, at each setting with the four-pixel stand-in alone, with 4 pF and no load, and with 4 pF and 5 uA |
| vmdrv_startup | 10 us supply ramp from zero with every node at zero, the 256-pixel stand-in adapted at 1 nA and IM ramping with the supply; the time until VM stays within 1 mV of its final value |

Figures on the driver's schematic before the tilt below (settings 2.6, 23.4 and 32.5 nA, the lv pMOS mirror and no MKT), `signoff sim signoff/ardlam.toml BENCH --corner tt,ss_cold,ff_hot -j 1 --samples 0`, slow / middle / fast:

| Row (project) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| vmdrv_load (mV) | at most 1 | 0.045 / 0.019 / 0.020 | 0.018 / 0.013 / 0.014 | 0.270 / 0.060 / 0.056 |
| vmdrv_step (mV) | at most 5 | 4.14 / 2.56 / 3.69 | 2.38 / 2.16 / 2.92 | 3.57 / 3.36 / 4.66 |
| vmdrv_phase_margin, least of 18 cases (deg) | at least 45 | 65.3 | 50.9 | 50.6 |
| vmdrv_startup (ms) | at most 1 | 0.178 / 0.095 / 0.083 | 0.497 / 0.112 / 0.100 | 0.592 / 0.087 / 0.077 |
| vmdrv_current (uA) | at most 1 | 0.932 / 0.939 / 0.940 | 0.925 / 0.932 / 0.934 | 0.951 / 0.950 / 0.950 |

Before the tilt, the array's peak pair current in the step bench was 6.8, 11.4 and 12.4 uA at tt, 2.8, 8.3 and 9.1 uA at ss_cold and 3.9, 11.9 and 13.4 uA at ff_hot. VM sat at 0.385, 0.238 and 0.217 V at tt, 0.372, 0.243 and 0.225 V at ss_cold and 0.420, 0.238 and 0.211 V at ff_hot (load bench, no load). The regulator crosses over at 1 to 8 MHz, and the servo loop keeps 80 to 84 degrees. Note that the regulator's return ratio passes through -180 degrees near 20 kHz with about 25 dB of gain, inside the servo's band, because the servo stays closed while the regulator is cut. Every transient run is stable there, and the post script wraps the phase into one turn, but it is a conditional margin, not a classical one. The own current includes the replica's 1 nA. The array's current leaves VM through the sink, not through the driver's supply.

### Design failures of the driver

- **Thin-oxide mirror diode.** A 2u/4u lv nMOS carrying 80 pA of replica current sat at 1.6 mV, in triode, which inflated the mirror's gain about 16 times. MD and MN are thick oxide.
- **IM of 0.3 to 4 nA.** Charging the 1 pF on the IM pin took about 1.3 ms, so start-up took 2.7 ms at the slow setting. IM was raised eight times with the 32:1 mirror.
- **A capacitor on VM for the step.** 5.4 pF left the step's excursion unchanged, because the output impedance in that band is inductive (CC over the product of the OTA's and the sink's gm). Only CD is kept, for the margin of the tile alone.
- **A wide sink.** With a 20u/1u sink the OTA's output sat at 0.05 V at ff_hot and light load, its load mirror went into triode, and the slow setting's step reached 13.6 mV. Longer sinks loaded the OTA's output and did worse.
- **A 4u/1u input pair.** MB's gate current loads X, so the servo's gain fell to about 2 and VM moved 0.93 mV under 5 uA at ff_hot and the slow setting. The 1u/0.5u pair gives 0.27 mV.
- **CX.** The ff_hot fast step gave 5.24, 4.41, 4.62 and 4.95 mV with 9, 10, 11 and 13 um plates, and start-up took 1.11 ms with 15 um, so 10 um is kept.
- **Loop bench on the extracted tile.** With the extracted tile on VM the loop bench's operating point needed the transient fallback, which stopped with "timestep too small" at full load at ss_cold and ff_hot for every fallback step tried (0.3 ms to 1 us). The bench uses a four-pixel stand-in of kit devices for the tile alone, which converges directly.

### Room for the servo, and the corner it should hold

The kept pixel's fast setting puts VM at about 2 mV, and a weak Q1 (ss, 0 C, 1.32 V is about four times weaker than tt) would need VM below ground (design review R55). The pair was therefore re-biased in three attempts, each judged with the VM that a servo would choose at each corner (a bench voltage through the bias line, set per corner from the window sweep; `make window` on the schematic tile, then `signoff sim signoff/ardlam.toml BENCH --corner CORNER --samples 0` on the extracted tile).

| # | Change | VM, least to greatest over the corners and crossings | Result |
|---|---|---|---|
| 1 | Q3 lv 0.5u/8u, corners at 1 nA of 120, 420 and 1500 Hz at every corner | 0.103 to 0.407 V | Midband gain 7.48 at ff_hot, slow setting, 100 pA, against at least 8. The corner at 1 nA spreads 1.14 times, and tau_range is 13.6 to 14.5 |
| 2 | The same pair with ff_hot's slow setting raised | | VM of 0.33 V (148 Hz) gives 7.71, and 0.30 V (231 Hz) gives 8.60, but the tuning ratio at ff_hot then falls to about 5.7 |
| 3 | Other pairs: lv Q3 2u/2u and 4u/1u; 0.6u/4u in four 0.15 um fingers; 0.15u/16u and 0.15u/40u; 0.5u/8u with Q4 0.15u/4u; today's hv 20u/1u | | The wide lv Q3s rest VB on VM at ff and 70 C and lose the slow setting at 100 pA. The long ones put the fast VM at ss, 70 C, 1.32 V at 0.04 and 0.004 V. A 0.15u/4u Q4 lowers that VM by 25 mV and quadruples the pair's current. The hv Q3 needs VM below ground at ss and 1.32 V |

Attempt 1 shows what goes wrong. At ff and 70 C Q1 is strong enough that the slow setting needs VB above V1, so Q4 carries only picoamperes, the lv Q3 drops a few millivolts and leaves saturation, and VB rests on VM. The slope of VB against V1 falls to 0.26, the corner's rise reaches 25 to 45, and at 100 pA Q1 no longer stays ahead of its own drain junction's 0.2 pA of leakage into VPL. The DC gain then rises above U_T/kappa_5 per e-fold, and the midband gain (plateau over DC) falls. With today's hv Q3 the slope holds (rise 17.8 to 18.1 at ff_hot with VM of 0.15 to 0.19 V), and a slow corner of 82 Hz at ff_hot gives 8.16.

The three attempts agree on the cause. A servo that makes the corner at 1 nA the same at every corner asks the slow setting at 70 C for less than the leakage floor allows, while ss_cold's fast setting must stay near 1 kHz for its contrast step and mismatch yield, and the tuning row needs a ratio of 10 at every corner. The fixed VM of the earlier design gave the right tilt by itself (slow corners of 44.6, 75.6 and 158 Hz at ss_cold, tt and ff_hot), because Q1 is stronger when hot.

### The servo's tilt

The driver therefore gives its target a designed tilt with temperature. MKT, a short and narrow thick-oxide nMOS beside MK, takes its gate from MI, and its threshold falls faster with temperature and the fast process than MI's. The share of IM that discharges X is then about 1.8 IM/32 at tt, 2.2 to 2.45 times that at ff_hot and 0.56 to 0.58 times at ss_cold, and it bends by only about 10 % over 2.2 to 26 nA. The kept pair is the re-biased one (Q3 lv 0.5u/8u), drawn in the tile. With it the pixel meets every row it met before (`signoff sim signoff/ardlam.toml hipass|step|tuning --corner tt,ss_cold,ff_hot --samples 0`, extracted tile, the driver on its schematic):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Corner at 1 nA, slow / middle / fast (Hz) | 100.1 / 330.8 / 1168 | 60.5 / 198.6 / 716 | 224.7 / 755.5 / 3425 |
| VM, slow / middle / fast (V) | 0.352 / 0.275 / 0.198 | 0.378 / 0.307 / 0.236 | 0.302 / 0.219 / 0.119 |
| Midband gain | 9.89 to 10.65 | 10.13 to 12.51 | 8.50 to 10.34 |
| Highpass rise | 20.8 to 23.6 | 20.6 to 24.6 | 23.8 to 30.7 |
| tau_range | 12.6 | 13.4 | 18.6 |
| Least contrast step at 100 pA (mV) | 38.2 | 36.8 | 36.9 |
| Least contrast step at 10 nA, fast setting, up (mV) | 33.2 | 33.1 | 25.8 |

The corner at ff_hot is 2.24, 2.28 and 2.93 times tt's and ss_cold's 0.60 to 0.61 times. The fast end tilts more than the rest, because on top of the mirror's 2.2 the pixel rises about 1.3 times at ff_hot when VM is low, and that leaves the step at 10 nA at ff_hot's fast setting only 0.8 mV above the row. A lower fast setting mends it at the cost of tt's tuning range (about 11.2 at 23 nA). The design notes' figures for the whole pixel below come from the whole run.

Two things were tried on the way. A thin-oxide nMOS diode on IM driving a thick-oxide output gave a tilt of 5 to 10 times, and the diode carried 0.65 nA at zero gate voltage at ff_hot, so it left saturation and the ratio bent threefold over the IM range. Before MKT, with the mirror fixed, the operating point at ff_hot and ss_cold at the slow setting and 100 pA stopped with "timestep too small", and with gear and reltol 1e-4 it left V1 81 mV off VPL. With the tilt it converges with the configuration's options (V1 - VPL = -5 mV).

The driver's own rows on the tilted design (`signoff sim signoff/ardlam.toml vmdrv_load|vmdrv_step|vmdrv_loop|vmdrv_startup --corner tt,ss_cold,ff_hot --samples 0`, driver schematic) are 0.104, 0.043 and 0.609 mV under load, 4.22, 3.18 and 10.88 mV through the whole-array step, 65.3, 50.9 and 50.6 degrees of margin, 0.477, 0.612 and 0.281 ms of start-up and 0.942, 0.933 and 0.963 uA of own current at tt, ss_cold and ff_hot. The step is missed at ff_hot's fast setting: the tilt puts VM at 0.119 V there, where the 3u/0.5u sink has little headroom as the array steps from 2.8 to 16 uA. A 6u sink gave 7.48 mV, a 10u sink 8.66 mV, a 23 nA fast setting 6.81 mV and both together 7.56 mV, so none was kept and the row is listed. The table of figures before the tilt above is kept for the record.

## Whole pixel

With the pixel on the VM driver, `bash .ci/run` in a fresh clone (`signoff run signoff/ardlam.toml`, extracted tile, the driver on its schematic) gives the figures in the README's results table: every locked row is met but adapt_symmetry (79.5 at ff_hot, out of reach), with the least margins at the 10 nA contrast step at ff_hot's fast setting (25.8 mV) and the midband gain at ff_hot (8.50). The mismatch yield is 0.99 at 0 C and at 70 C. The table below is the run before the driver, with the bench's rsil generator and the thick-oxide Q3, kept for comparison.


`signoff run signoff/ardlam.toml` on the extracted tile (buffer_current on its leaf cells), at tt, ss_cold and ff_hot, with the settings 7.5 uA, 0.87 uA and 0.1 uA, after Q5's resize and with the resolved adapt and tuning benches. Rows with a value at each VM setting give the worst over the three.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| contrast_step_100p (mV) | at least 25 | 38.7 | 36.8 | 39.6 | met |
| contrast_step_10n (mV) | at least 25 | 34.7 | 32.4 | 34.9 | met |
| mismatch_yield | at least 0.98 | | 1.00 (0 C), 0.99 (70 C) | | met |
| function_typical, function_corners (mV) | at least 25 | 43.3 | 39.9 | 46.3 | met |
| highpass_rise | at least 10 | 17.8 | 19.5 | 18.2 | met |
| midband_gain | 8 to 14 | 9.89 to 10.75 | 9.96 to 10.88 | 8.81 to 10.22 | met |
| adapt_symmetry | at most 2 | 1.03 to 1.16 | 1.12 to 51.1 | 2.16 to 21.0 | unmet, out of reach |
| vm_tuning | at least 10 | 14.0 | 21.6 | 10.7 | met |
| loop_phase_margin at 10 nA (deg) | at least 45 | 92.2 | 93.4 | 92.3 | met |
| least margin over the backgrounds (deg) | | 74.8 | 74.1 | 80.0 | |
| supply_current (uA) | at most 0.5 | 0.155 | | | met |
| startup (ms) | at most 1000 | 0.056 | 0.479 | 0.512 | met |
| buffer_current (nA), leaf cells | 35 to 65 | 55.7 | 51.0 | 61.0 | met |
| highpass_sigma (stretch) | at most 0.25 | 0.366 | | | missed, gates nothing |
| model_highpass | at most 15 % | 2.26 % | | | met (tt only) |
| model_step_peak (project row) | at most 10 % | 2.03 % | | | met (tt only) |
| model_step_settle (project row) | at most 2 | 1.21 | | | met (tt only) |

The corner at 1 nA is 75.6, 712 and 992 Hz at tt at the slow, middle and fast settings (44.6, 622 and 868 Hz at ss_cold, 158, 1152 and 1491 Hz at ff_hot), and the adaptation time constant for a contrast step at 1 nA is 1.60 ms at the slow setting and 0.114 ms at the fast one at tt. signoff/ardlam_tile.toml signs off the drawn tile with SIGNOFF PASS (zero DRC errors, LVS match, function_tile 39.9 mV at ss_cold, and the planted layout fault caught by lvs), and `make antenna` finds no antenna violation on it.

The first cut's figures (schematic, 2 um Q3, no CC, 4 um units) are kept in git history and in doc/design_history.md; its symmetry ran to 72.5, its tuning range was 3.8 to 6.1, and its mismatch yield read 0.50 and 0.34 from unsettled starting points.

# Adaptive element (ardlam_adapt)

## Design

Q1 is a floating sg13_lv_pmos between V1 and VPL with its n-well on VDD. Its gate VB comes from a source-follower pair: Q4 follows V1, and Q3 is Q4's diode-connected load with its source on VM. The pair takes its current from VDD and returns it into VM, so VM must be a low-impedance bias. Adapted, V1 equals VPL and Q1 only shows its small-signal conductance g_a = I_A/U_T, where I_A is its forward current at zero drain-source voltage. The high-pass corner is g_a/(2 pi C1).

| Device | Kind | W/L | Why |
|---|---|---|---|
| Q1 (M1) | sg13_lv_pmos, well on VDD | 0.15u/0.2u | The drain junction and gate overlap on VPL leak in proportion to W, so W is the minimum. L is short so that Q1 carries picoamperes with VB only 0.1 to 0.15 V below V1. |
| Q4 (M4) | sg13_lv_nmos | 0.15u/16u | The lv threshold is low, so the follower must be long to keep the pair near 1 nA at the middle VM setting. A weaker pair lets VB lag behind a falling V1 and slows the down step. |
| Q3 (M3) | sg13_hv_nmos, diode | 2u/1u | The thick-oxide drop of about 0.4 V between VB and VM leaves VB room to fall with V1 before Q3 leaves saturation. An lv Q3 pins VB at VM after a down step. |

The slope of VB against V1 is a = kappa4/(1 + kappa3), about 0.5, and the measured rise of the corner from 100 pA to 10 nA is 19 to 20 at every corner. The paper's own arrangement, with Q3 a sink whose gate is on VM, gives a = kappa4 and fails the rise row by a factor of three to four ("Silicon Retina with Adaptive Filtering Properties", section 3.2 gives the law, equations 2 and 3).

The corner is high on purpose. At 70 C and the fast process the drain junction of the narrowest Q1 leaks about 0.2 pA into VPL, about 75 times its value at 27 C. Keeping that leakage under 10 % of Q1's current at 100 pA needs g_a U_T of at least 2 pA there, which puts the corner near 260 Hz at 100 pA and near 770 Hz at 1 nA at typical. The contrast steps still reach 36 mV or more at every corner, because the receptor's own bandwidth at 100 pA is several kilohertz.

## Kappa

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
| Q5 hv nMOS 2u/2u | source 0.14 V | 100 pA | 0.371 | 0.750 |
| | | 1 nA | 0.450 | 0.754 |
| | | 10 nA | 0.529 | 0.737 |

At 0.1 pA the Q1 figure drops to 0.63 because junction and gate currents of a few femtoamperes join the channel current. For long devices the exploration sweeps gave 0.85 to 0.86 for a 0.15u/2u Q1 and 0.88 for Q4 at the same source voltages. Note that the short Q1 also couples less from its source, so kappa_p a alone does not predict the rise. The hipass bench is the figure that counts.

## How the symmetry row behaves

Every recovery has a large-signal part, where Q1's current grows exponentially with |V1 - VPL|, and a small-signal tail. A dc sweep of Q1 driven through the pair gives a growth exponent of about 0.5 above VPL and about 0.4 below it. In the long-channel picture these are 1 - kappa_p a and kappa_p a, but the short Q1 takes some of the coupling from its source and drain, so the two add to less than one. The down step ends at 316 pA, where I_A is 10^E times smaller (E about 0.65), so tau_down is the longer one at every corner in this arrangement. Only more room below V1 than above it can make up the difference. At ss_cold V1 sits at 0.71 V at 316 pA and the 1.08 V rail clips the up swing, so the room is 0.59 V below against 0.25 V above and the ratio comes closest to the limit. At ff_hot V1 sits at 0.35 V and only 0.31 V is left below it, which is where the ratio is worst.

A pair with a = kappa4 (the paper's) reverses the imbalance and makes the down step tens to hundreds of times faster. Short lv followers were tried in dc sweeps and keep a at 0.86 to 0.89. A thick-oxide follower gives about 0.79 but puts VB 0.4 V below V1, where Q1 is fully on, so no two-transistor pair in this kit lands near the 0.65 to 0.7 that a balance would need.

## Attempts

Attempts 1 and 2 were run in single-pixel exploration decks outside the repository, with the committed front end, divider, buffer and bias cells, 10 us edges and the same tau definition (last sample within 2 mV of the extreme to 63 % recovery). Later ones were run with `signoff sim signoff/ardlam.toml BENCH --corner CORNER --samples 0` on the tile, with bench_vm replaced by the generator named in the row. Clip levels are V1 and VB at the high and low extremes.

| # | Change | Corner | fhp_ratio | fhp at 1 nA (Hz) | tau_up / tau_down (ms) | tau_ratio | V1, VB high (V) | V1, VB low (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | Paper's pair. Q1 0.15u/2u, Q4 lv 0.15u/2u, Q3 lv 0.15u/10u sink, VM from a 130 pA mirror diode | tt | 3.7 | 15.6 | 6.84 / 0.016 | 415 | 1.169, 1.008 | 0.184, 0.130 |
| | | ss_cold | 3.8 | 70.3 | 4.28 / 0.013 | 326 | 1.065, 0.815 | 0.408, 0.228 |
| | | ff_hot | 2.6 | 42.1 | 1.73 / 0.069 | 25.1 | 1.246, 1.138 | 0.047, 0.075 |
| 2 | Diode pair. Q1 0.15u/0.5u, Q4 0.15u/20u, Q3 hv 2u/1u, VM from an lv 4u/12u diode at 40 nA | tt | 22.6 | 41.9 | 0.093 / 1.12 | 12.0 | 1.053, n/a | 0.035, 0.384 |
| | | ss_cold | 23.7 | 17.1 | 0.742 / 4.14 | 5.58 | 1.064, n/a | 0.092, 0.551 |
| | | ff_hot | 23.7 | 162 | 0.008 / 0.960 | 115 | 0.837, n/a | 0.027, 0.185 |
| 3 | Stronger Q1 and pair. Q1 0.15u/0.2u, Q4 0.15u/8u, Q3 hv 1u/1u, VM from an lv 40u/12u diode at 40 nA | tt | 17.2 | 423 | 0.0059 / 0.094 | 15.9 | 0.973, 0.619 | 0.055, 0.268 |
| | | ss_cold | 18.9 | 165 | 0.098 / 0.257 | 2.62 | 1.058, 0.688 | 0.096, 0.414 |
| | | ff_hot | 18.6 | 884 | 0.0052 / 0.152 | 28.9 | 0.782, 0.502 | 0.039, 0.162 |
| 4 | As 3 with an lv Q3 0.15u/8u and a stack of two lv diodes for VM | tt | 19.3 | 500 | 0.0066 / 0.273 | 41.5 | 0.980, 0.629 | 0.050, 0.301 |
| | | ss_cold | n/a | n/a | 0.429 / 3.23 | 7.52 | 1.069, 0.742 | 0.087, 0.506 |
| | | ff_hot | 19.1 | 5188 | 0.0033 / 0.063 | 18.8 | 0.700, 0.414 | 0.049, 0.146 |
| 5 | Final. Q4 0.15u/16u, Q3 hv 2u/1u, VM from the rsil generator, middle setting 1 uA | tt | 19.3 | 772 | 0.0046 / 0.058 | 12.6 | 0.916, 0.552 | 0.059, 0.257 |
| | | ss_cold | 20.4 | 631 | 0.0090 / 0.073 | 8.10 | 1.034, 0.613 | 0.124, 0.357 |
| | | ff_hot | 20.4 | 1156 | 0.0042 / 0.090 | 21.3 | 0.746, 0.462 | 0.040, 0.152 |

Attempt 3 met every row but tuning. Its VM sat only 34 mV above ground at the middle setting, so the fast setting could not go lower and the tuning range was 4.2 at typical. In attempt 4 the ss_cold hipass operating point failed at 100 pA and an lv Q3 let VB rest on VM after down steps. A fixed 0.3 V VM with the lv Q3 gave a ratio of 262 at ff_hot for the same reason.

Other variants were run at typical in the exploration decks. A MIM capacitor of 1.5 to 55 fF from V1 to VB, which pushes VB down with a falling V1, brought tau_down from 1.2 ms to 20 to 40 us between two neighbouring capacitor sizes, so the ratio jumped between 15 and 1.6 with no stable setting in between, and the fast down step was set by the 10 us edge rather than by Q1. It was dropped. With an earlier 2u/1u Q2, shortening Q1 from 2 um to 0.2 um moved the ratio from 6.4 to 4.4 at typical and the rise from 27 to 17. Weaker settings of the final pair (middle setting 4 uA) gave 26.8, 3.9 and 58.6 at tt, ss_cold and ff_hot, so the strong middle setting is kept.

## The corners and the rails

Running adapt at ss_cold and ff_hot on both pairs shows that the clip room does set the ratio, as expected. It does not help to clamp V1 relative to VPL in this arrangement. The long step is the down step, so a clamp below VPL makes it longer, and a clamp above VPL would have to hold V1 within about 0.15 V of VPL while sinking Q6's 40 nA. Kit devices cannot do that on VPL. A thick-oxide pMOS with its gate on VPL (1u/0.45u) needs 0.54 to 0.56 V to conduct 40 nA. A thin-oxide device with its gate on VPL leaks 130 to 200 fA from gate to drain at 0.55 V (ff, 70 C, W = 0.15 um), which is as much as the whole leakage budget. The room below V1 is set by V1's adapted level, which spans 0.39 V (ff_hot) to 0.74 V (ss_cold) at 1 nA because of the thick-oxide Q5 and PD. The symmetry row therefore stays unmet. Its best figure is 2.62 at ss_cold (attempt 3), and the final design gives 8.1 to 21.3 across the corners.

## VM generator

The bench model is a bench current into a kit silicided resistor, fed from the bench supply and passed through the usual 10 kOhm and 1 pF line. The settings are the same at every corner.

```
.param im_slow=9u im_mid=1u im_fast=0.3u

.subckt bench_vm VDD VSS VM im=1u
iset VDD vmg {im}
xres vmg VSS VSS rsil w=1e-6 l=2.86e-3 m=1 b=0
rline vmg VM 10k
cline VM VSS 1p
.ends bench_vm
```

It is instantiated as `xvm VDD 0 VM bench_vm im={im_mid}` (im_slow in the startup bench, im_slow and im_fast in the tuning bench). About 20 kOhm gives VM of 6, 20 and 180 mV. The pair returns under 2 nA a pixel into VM, which moves it by well under 1 mV. The rsil temperature coefficient of +3100 ppm/K makes the step between settings roughly proportional to absolute temperature, so the tuning ratio changes little with temperature, and its corner spread (-14 % at ff_hot, +14 % at ss_cold) partly cancels the temperature drift.

VM takes the pair's current, and the tracking of V1's level is done inside the pair. Q3 is a thick-oxide diode like Q5, so VB follows V1 through Q4 and Q3 over process and temperature. We tried a VM that tracks PD as well (an lv diode, attempts 2 and 3). It spread the corner at 1 nA over 165 to 884 Hz, against 631 to 1156 Hz with the resistor (final pair) and 406 to 614 Hz with a fixed 33 mV bench voltage (attempt 3's pair), because Q1's own current rises with temperature and with the fast process. The resistor keeps the corner within a factor of 1.8 and leaves room below and above the middle setting for tuning.

## Leakage into VPL

An operating point at 100 pA, ff_hot, middle setting (the ff_hot hipass deck with its control block replaced by `op`) gives the currents of every device on VPL.

| Current | Value |
|---|---|
| Q1 small-signal current g_a U_T (gds 98.4 pS) | 2.91 pA |
| Q1 drain junction (the VPL side) | 203 fA |
| Q1 gate to drain | 4.6 fA |
| Q5 gate (thick oxide) | 0 |
| C1, Cd (cap_cmim) | no leakage in the model |
| Total into VPL | 207 fA, 7.1 % of Q1's current |
| V1 - VPL | -2.0 mV |

`make leakage` with the same generator prints the same Q1 figures (q1 = 204 fA of dc current, junction 203 fA, gate to drain 4.6 fA, Q5 gates 0).

## Rows on the final design

All figures are from the schematic, `signoff sim signoff/ardlam.toml BENCH --corner CORNER --samples 0` with the generator above, except the mismatch line.

| Row | tt | ss_cold | ff_hot | Met |
|---|---|---|---|---|
| highpass_rise (fhp_ratio) | 19.3 | 20.4 | 20.4 | yes |
| midband_gain | 10.20 to 10.57 | 10.48 to 10.60 | 9.22 to 10.16 | yes |
| adapt_symmetry (tau_ratio) | 12.6 | 8.10 | 21.3 | no |
| vm_tuning (tau_range) | 16.7 | 23.1 | 11.6 | yes |
| contrast_step_100p, 10n (mV) | 38.9, 39.0 | 36.8, 36.2 | 39.8, 40.5 | yes |
| function_corners (mV) | 42.2 | 39.3 | 44.7 | yes |
| loop_phase_margin, least over backgrounds (deg) | 77.6 | 73.8 | 81.0 | yes |
| startup (ms) | 1.41 | 0.84 | 1.33 | yes |
| supply_current (uA) | 0.151 | | | yes |

The mismatch run of hipass at typical (100 samples) gives a corner sigma over mean of 0.43 at 1 nA against the stretch limit of 0.25, with fhp_ratio between 18.8 and 20.3 in every sample. The short Q1 (0.03 um^2) dominates it. The mismatch yield of the step bench was not run. The pair carries 0.81 nA at 1 nA, typical, middle setting, and 1.3 nA at ff_hot.

In the start-up bench at the slow setting V1 ends 27 mV above or below VPL (tt, ss_cold, ff_hot give +27, +35 and -20 mV), because the slowest Q1 is only a few times stronger than the gate and junction currents at 100 pA. With attempt 3's pair the same 9 uA slow setting made the operating point of the tuning bench fail at ss_cold, so the slow end has little room left.

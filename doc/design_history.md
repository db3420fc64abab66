# Design history

These sections record superseded designs and readings of the rows, with the runs that gave their figures at the time. The current design is in doc/design_notes.md. Figures here belong to the design named in each section, not to the current one.

## Results while sizing the front end (first-cut adaptive element)

These runs were made with the first-cut adaptive element (Q1 1u/2u, an lv diode pair and a fixed 0.3 V VM), before the final pair below, so the ff_hot failures in them belong to that element.

Runs are `signoff sim signoff/ardlam.toml BENCH --corner CORNER --samples 0` after `make netlist`.

| Figure (loop) | tt | ss_cold | ff_hot |
|---|---|---|---|
| pm_deg at 10 nA | 77.7 | 77.8 | 81.0 (edited records) |
| fc_hz at 10 nA | 145 k | 149 k | 130 k (edited records) |
| gm_db at 10 nA | 37.8 | 38.7 | 37.0 (edited records) |
| pm at 100 pA | 100.7 | 96.1 | loop open |
| pm at 300 pA | 92.5 | 87.2 | 107.1 (edited records) |
| pm at 1 nA | 77.5 | 73.0 | 89.2 (edited records) |
| pm_min_deg (background) | 77.5 (1 nA) | 73.0 (1 nA) | bench fails |
| Amplifier gain, least (background) | 65.4 (100 pA) | 73.9 (100 pA) | 45.5 (300 pA, edited records) |
| Amplifier gain at 10 nA | 74.8 | 76.9 | 61.2 (edited records) |
| V1 at 100 pA, 300 pA, 1 nA, 10 nA (V) | 0.516, 0.553, 0.593, 0.671 | 0.674, 0.707, 0.744, 0.815 | 0.027, 0.213, 0.358, 0.478 |
| VDD less V1 at 10 nA (V) | 0.529 | 0.265 | 0.842 |

At ff_hot the bench fails at 100 pA (see below). The ff_hot figures marked "edited records" come from the same run's files, with the 100 pA records replaced by the 300 pA ones so that scripts/post_loop.tcl would run. The headroom row holds at ss_cold, 1.08 V and 10 nA, where the adapted V1 is 0.815 V, 0.265 V below VDD against the 0.2 V needed.

| Figure (startup) | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_ms | 0.197 | 0.046 | bench fails (9.5 with a 5 mV still test) |
| vpl_settle_ms | 0.096 | 0.107 | (12.0) |
| out_settle_ms | 2.82 | 0.47 | (40.0) |
| PD final (V) | 0.143 | 0.194 | (0.083) |

The supply ramp brings V1 up with VDD, Q1 charges VPL within the ramp, and VPL overshoots its final level, so V1 drops to the low rail and recovers within a few milliseconds. Start-up is therefore far inside the 1000 ms limit and the 0.5 s target at ss_cold. With VM at 0.35 V instead of vm_slow (`--at vmset=0.35`) the settle time is 2.02 ms at tt and 0.042 ms at ss_cold.

The crossings were run once with `--at vdd=...`:

| Run | pm_deg at 10 nA | pm_min_deg | Least amplifier gain | settle_ms |
|---|---|---|---|---|
| ff_hot at 1.08 V (fast, hot, low supply) | 81.2 | 81.2 (10 nA) | 46.9 (100 pA) | 3.03 |
| ss_cold at 1.32 V | 76.6 | 71.9 (1 nA) | 77.5 (100 pA) | not run |

## Loop open at ff_hot and 100 pA (first-cut adaptive element)

At ff_hot the operating point at 100 pA has V1 at 0.027 V with VPL at 0.347 V, so the amplifier sits at its low rail and the loop gain never reaches 0 dB, and the loop bench fails there. The start-up bench fails at ff_hot for the same reason, because OUT still creeps by 2.7 mV over the last 0.5 s. The cause is leakage into VPL from Q1 (ardlam_adapt). With 0.35 V on all its terminals and its well at VDD, each of Q1's p+ diffusions takes 1.56 pA from the well at ff, 70 C and 1.32 V, against 17 fA at tt and 27 C, so Q1 must carry more than a picoampere from VPL to V1. At 1.08 V and 70 C the loop is closed at every background. The front end cannot mend this, so it stays open for the adaptive element.

## How the symmetry row behaves

This was written for the centred row of the first cut. Every recovery has a large-signal part, where Q1's current grows exponentially with |V1 - VPL|, and a small-signal tail. A dc sweep of Q1 driven through the pair gives a growth exponent of about 0.5 above VPL and about 0.4 below it. In the long-channel picture these are 1 - kappa_p a and kappa_p a, but the short Q1 takes some of the coupling from its source and drain, so the two add to less than one. The down step ends at 316 pA, where I_A is 10^E times smaller (E about 0.65), so tau_down is the longer one at every corner in this arrangement. Only more room below V1 than above it can make up the difference. At ss_cold V1 sits at 0.71 V at 316 pA and the 1.08 V rail clips the up swing, so the room is 0.59 V below against 0.25 V above and the ratio comes closest to the limit. At ff_hot V1 sits at 0.35 V and only 0.31 V is left below it, which is where the ratio is worst.

A pair with a = kappa4 (the paper's) reverses the imbalance and makes the down step tens to hundreds of times faster. Short lv followers were tried in dc sweeps and keep a at 0.86 to 0.89. A thick-oxide follower gives about 0.79 but puts VB 0.4 V below V1, where Q1 is fully on, so no two-transistor pair in this kit lands near the 0.65 to 0.7 that a balance would need.

## Attempts at the centred symmetry row

These attempts judged an earlier reading of the row, a decade step from 316 pA to 3.16 nA and its return, which ends one decade apart and so differs by 10^E in its small-signal tails alone. The row now compares a step up from 100 pA and a step down from 10 nA, both ending at 1 nA. The figures are kept as history.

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

This was written for the first cut, before CC, and its figures are from the centred symmetry row. Running adapt at ss_cold and ff_hot on both pairs shows that the clip room does set the ratio, as expected. It does not help to clamp V1 relative to VPL in this arrangement. The long step is the down step, so a clamp below VPL makes it longer, and a clamp above VPL would have to hold V1 within about 0.15 V of VPL while sinking Q6's 40 nA. Kit devices cannot do that on VPL. A thick-oxide pMOS with its gate on VPL (1u/0.45u) needs 0.54 to 0.56 V to conduct 40 nA. A thin-oxide device with its gate on VPL leaks 130 to 200 fA from gate to drain at 0.55 V (ff, 70 C, W = 0.15 um), which is as much as the whole leakage budget. The room below V1 is set by V1's adapted level, which spans 0.39 V (ff_hot) to 0.74 V (ss_cold) at 1 nA because of the thick-oxide Q5 and PD. The symmetry row therefore stays unmet. Its best figure is 2.62 at ss_cold (attempt 3), and the final design gives 8.1 to 21.3 across the corners.

## Rows with a 9 uA slow setting

The adaptive element was first signed off with im_slow at 9 uA, before the step, hipass and adapt benches ran at every VM setting. These figures are from that configuration and are kept because the tuning figures below were taken from it.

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

## The VM range

This records the first cut's slow end, before the benches started from settled points. Running step, hipass and adapt at every setting showed that the slow end of the range was not usable. With im_slow at 9 uA (VM about 180 mV), the operating point at 100 pA and tt has V1 at 0.054 V against VPL at 0.563 V, the amplifier rails and the 100 pA contrast step reads 0.05 mV. Q1 is then too weak at 100 pA to hold VPL against the currents on it. The slow end was moved down until every setting held at every corner.

| im_slow | VM at tt (mV) | Step at 100 pA, slow setting (tt / ss_cold / ff_hot, mV) | tau_range (tt / ss_cold / ff_hot) |
|---|---|---|---|
| 9 uA | 180 | 0.05 / not run / not run | 16.7 / 23.1 / 11.6 |
| 7 uA | 140 | 40.9 / 0.01 / 42.5 | 8.97 / 12.4 / 6.70 |
| 5 uA | 100 | 40.5 / 38.0 / 41.9 | 4.76 / 6.10 / 3.83 |

The 7 uA and 5 uA lines come from runs with the include's im_slow edited in a copy and in the project. The project keeps 5 uA, so the contrast rows hold over the whole range, and the tuning row is unmet with a best figure of 3.83 at ff_hot. The lever for a later attempt is a stronger Q1 at 100 pA, which lets the slow end rise again. It is bounded by the leakage budget at ff_hot, which is why Q1 is as narrow as the kit allows.

**Mismatch at the slow setting.** The mismatch yield of the step bench (`signoff run`, ss_cold, 100 samples at 0 C and at 70 C) is 0.50 and 0.34 against 0.98. Every failing sample fails at 100 pA and the slow setting, where the loop rails, and gives 30 to 48 mV at the middle and fast settings. Q1 has 0.03 um^2 of gate, so its threshold spread (2.2 mV um over the root of its area, about 13 mV) moves its current by a factor of about 1.7 for one sigma, and the weakest samples lose the loop as the 9 uA setting did at typical. The same samples make the hipass post script fail at the slow setting, so the stretch row on the corner's spread is not measured in that run. A larger Q1 at the same current needs a lower VB and so a stronger pair, and was not tried.

**Start-up at ss_cold.** With the slow setting at 5 uA, the start-up post script refuses the ss_cold record, because OUT still moves by 2.2 mV over the last 0.5 s of the 2 s record. The pixel is adapting there with Q1's small-signal tail at 100 pA, which is seconds long. At tt and ff_hot settle_ms is 0.447 ms and 0.543 ms.

## The first real-number model (one charge state behind a receptor)

This model was replaced by the charge balance of PD, V1, VPL and VB in doc/design_notes.md, because it could not follow a decade step (design review R35). Its figures are from the tile before Q5 was resized.

model/ardlam_pixel.sv models one pixel on a fixed clock of DT seconds. We write the front end as a constraint that its loop holds, VPL + BETA V1 = Lambda(I_ph), with Lambda = (1 + BETA)(VPL_1N + S_DEC log10(I_ph / 1 nA)). S_DEC and VPL_1N are the adapted law (V1 tied to VPL), and BETA is 1 over the amplifier's open-loop gain dV1/dVPL at 1 nA, so BETA = 1/(A kappa_5). The charge Q = CT VPL - C1 V1 on VPL is the slow state, and Q1's current moves it:

    I_Q1 = G (exp(d / V_UP) - exp(-d / V_DOWN)) / (1 / V_UP + 1 / V_DOWN) + I_LEAK,   d = V1 - VPL
    G = G_REF exp((K_VPL + K_VPL_VM s) (VPL - VPL_1N) + K_VM s + K_VM2 s^2),   s = VM - VM_REF

G is Q1's conductance at VPL, which alone sets the small-signal corner. G_REF, K_VM and K_VM2 pass exactly through the three settings at 1 nA, and K_VPL and K_VPL_VM are a straight line through the slopes in VPL that each setting shows over the three backgrounds. V1 is the output of a second-order receptor (natural frequency FN and damping ZETA, interpolated in log photocurrent between 100 pA, 1 nA and 10 nA) driven by (CT Lambda - Q) / (C1 + BETA CT), the V1 that the front end would hold for the present photocurrent and charge, and clamped to the amplifier's swing. VPL then follows from the charge. The follower is OUT = A_BUF (V1 - V_BUF) with one pole F_BUF. Q is stepped by a linearly implicit Euler step and the receptor by backward Euler, so the model stays stable at any DT. In the small-signal limit the corner is G (1 + BETA) / (2 pi (C1 + BETA CT)). The finite loop gain lowers it by about 20 % from G / (2 pi C1), and it lowers the midband gain from CT/C1 = 12.5 to about 10.

**Where the parameters come from.** The model bench (`tclsh scripts/model_bench.tcl`, run by signoff with the leaf cells and the tile) characterises each leaf cell at the bench's corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (decks in benches/model/), then runs the model in Icarus and the extracted tile's AC at 1 nA.

| Parameters | Deck | Leaf cells |
|---|---|---|
| C1, CT | divider.sp, AC current into VPL | divider, plus pixel 0's wiring from the extracted tile |
| VPL_1N, S_DEC | front.sp, operating points from 10 pA to 100 nA with V1 tied to VPL | front |
| BETA, V1_MIN, V1_MAX | front.sp, V1 against a forced VPL at 1 nA | front |
| FN, ZETA at 100 pA, 1 nA, 10 nA | front.sp, AC from I_ph to V1 with the divider, V1's loads (the adaptive element with its VPL pin held, the follower and bias) and pixel 0's wiring | front, divider, adapt, buffer, bias |
| VM at each setting | adapt.sp, the bench's VM generator loaded by four adaptive elements | adapt |
| G_REF, K_VM, K_VM2, K_VPL, K_VPL_VM, V_UP, V_DOWN, I_LEAK | adapt.sp, DC sweeps of V1 over VPL +- 0.2 V at each setting and at the adapted VPL of each background | adapt |
| A_BUF, V_BUF, F_BUF | buffer.sp, DC sweep and AC into 500 fF | buffer, bias |

The wiring capacitances come from the extracted tile, not from a leaf cell. They are read from $SIGNOFF_NETLIST: every capacitor between pixel 0's V1 and VPL adds to C1 and CT, every other capacitor on VPL adds to CT, and those on V1 and PD0 load the receptor deck. A schematic tile has no wiring, and the bench prints tile_wiring_flat = 0 then. The corner is measured on the model as on the transistors: a 1 % sinusoid of the photocurrent at 20 points a decade, OUT's amplitude by lock-in over two whole periods after the start-up transient has decayed, and measure::highpass on the result. The time step is a 64th of the period, and at most tau/200. At tt the bench takes about 2.5 minutes, most of it in Icarus.

**Result.** `signoff sim signoff/ardlam.toml model --corner tt` (model against the extracted tile):

| Setting | Model (Hz) | Transistors (Hz) | Error |
|---|---|---|---|
| slow | 74.8 | 75.0 | 0.14 % |
| middle | 702.3 | 730.5 | 3.87 % |
| fast | 940.2 | 975.8 | 3.65 % |

The worst, 3.87 %, meets the limit of 15 % and the design target of 5 %.

Away from 1 nA the corner depends on how G changes with VPL. A single slope K_VPL fitted at the middle setting left the slow setting's corner about 10 % off at 100 pA and 10 nA (16.1 and 346 Hz against the transistors' 18.0 and 314 Hz, `make model-rows` against `signoff sim signoff/ardlam.toml hipass --corner tt --samples 0`). The slope falls from 20.2 to 18.3 per volt from the fast to the slow setting, and with K_VPL_VM every background and setting lies within 5 % (datasheet, results of the model).

**Attempts.** The first three runs missed the 5 % target. They were made in the same way as the result above, on the same extracted tile at tt.

| Attempt | Change | Slow, middle, fast error |
|---|---|---|
| 1 | Q1's law scaled by its forward current I0 fitted at each setting, receptor without V1's loads, lag on Lambda only | 7.29, 5.50, 6.52 % |
| 2 | Law scaled by its conductance at VPL, so the small-signal corner is exact at every setting | 0.75, 5.50, 5.75 % |
| 3 | Receptor characterised with V1's real loads (CC into VB, the follower) | 0.82, 6.25, 6.86 % |
| 4 | Receptor filters the charge path as well as Lambda, as the front end's loop does for charge moved onto VPL | 0.14, 3.87, 3.65 % |

In attempt 1 the three settings shared V_UP and V_DOWN, so a setting whose own growth slopes differed had its conductance at VPL off by up to 7 %. The error at the middle and fast settings in attempts 2 and 3 came from the plateau, not from the corner itself. Below 2 kHz the model's magnitude in attempt 1 lay within 0.07 dB of the transistors'. The transistors' response then rises another 0.26 dB to its flattest point at 15.8 kHz, where the receptor starts to peak. measure::highpass takes the -3 dB point from the flattest point, so 0.26 dB moves the corner by 5 %. Removing pixel 0's wiring at PD0 from the extracted tile moves the transistors' corner from 730.5 to 703.6 Hz, which shows how sensitive this definition is to the receptor's shape. With the receptor filtering the charge path too, the model's plateau rises nearer to the transistors'. The remaining 3.9 % is the same plateau effect.

**What the model leaves out.** VB is not a state. Q1's gate follows V1 through the pair at DC, and the coupling through CC is not modelled, so the speed-up that CC gives to a large fall of the light is missing from the model. The model's adaptation after decade steps has not been compared with the adapt bench. The receptor figures come from a deck at the middle setting. The law's growth slopes V_UP and V_DOWN come from the middle setting at 1 nA. Mismatch is not modelled.

**Bench failures on the way.** The first front deck wrote its receptor tables as receptor_1E-10.txt, because ngspice's `set tag = 100p` stores a number, so the bench found no receptor_100p.txt and stopped. The tags are quoted strings now. The first `make schematic-rows` stopped at the adapt bench at ss_cold, because `signoff sim` exits non-zero on a missed row as well as on a failed run. The target now fails only when a run does not end with signoff's summary line, and keeps the missed rows in its table.

# Front end (ardlam_front)

The front end is a common-source amplifier with a feedback transistor. Q2 (lv nMOS) takes PD on its gate and drives V1, Q6 (lv pMOS) is its current-source load biased by VU, and Q5 (sg13_hv_nmos, drain on VDD, gate on VPL) returns the photocurrent into PD in subthreshold. The loop holds PD at the gate voltage that Q2 needs for the amplifier current, so VPL, and after adaptation V1, sit one Q5 gate-source drop above PD and move by U_T/kappa_5 per e-fold of photocurrent.

Every figure below is from the schematic (xschem netlists of the five leaf cells, with the pixel's estimated wire loads).

## Sizes

| Device | W/L | Reason |
|---|---|---|
| Q2 | 4u/12u | Its output conductance sets the amplifier gain. The lv nMOS has an Early voltage of only 1 to 2.5 V in weak inversion at 40 nA, almost independent of length, so the gain grows slowly with L. The 4 um width keeps PD at the first cut's 0.14 V at tt. |
| Q6 | 1u/2u | The size of bench_vu's diode, so the amplifier carries the bench current. Its Early voltage (about 28 V) is ten times Q2's, so a 4 um long Q6 would add only 1 to 4 % of gain. |
| Q5 | 2u/2u | Thick oxide, so no gate current reaches VPL. The hv threshold rises steeply at short length, so it stays 2 um long. |
| VU bench current | 40 nA | The phase-margin budget (30 to 60 nA). |

The amplifier current was read once with a 0 V source in series with Q6 in a hand-edited copy of the loop deck (kit default gmin): 40.3 to 40.5 nA at tt, 39.6 to 40.0 nA at ss_cold and 40.8 to 41.1 nA at ff_hot over the four backgrounds.

We kept PD and the adapted V1 at the first cut's levels (V1 at 0.52, 0.59 and 0.67 V for 100 pA, 1 nA and 10 nA at tt), so the adaptive element sees the same operating points. V1 could rise by at most about 65 mV before the ss_cold headroom row is reached. Note that at 1 nA and tt V1 sits near the middle of the supply, whereas the symmetry row asks for about twice as much room below V1 as above it.

## Loop bench

benches/loop.sp breaks the receptor loop at the Q5 gate. Because the break sits inside the pixel, the deck defines its own loop_pixel, identical to ardlam_pixel except that xfront's VPL pin goes to VPLG, and a loop_tile whose xpix0 is loop_pixel and whose other three pixels are ardlam_pixel. Between VPLG and VPL there is a series voltage source, and a current source feeds VPL. Both are 0 V and 0 A at DC, so the operating point is the closed loop's. Two AC runs (1 V, 0 A and 0 V, 1 A) are made at each of 100 pA, 300 pA, 1 nA and 10 nA, from 1 mHz to 100 MHz at 20 points a decade.

scripts/post_loop.tcl solves the break's two-port from the two runs. With x the VPL voltage of the voltage run and i the source current of the current run (flowing from the gate side into VPL), Tian's loop gain with both sides loaded is T = (i - x)/(1 + x - i). A capacitor across the break leaves it unchanged, and tests/post_loop.test checks that, as well as known margins of a loaded two-port. The amplifier gain is |V1/PD| at 10 Hz in the voltage run. Where the phase never reaches -180 degrees above the crossover, gm_db is the attenuation at the most lagging phase and gm_found is 0.

## Start-up bench

benches/startup.sp ramps VDD from zero in 10 us with every node at zero (`uic`), at 100 pA and with VM at the include's vm_slow parameter. The reference currents ramp with the supply, because a source fed from VDD cannot lift its diode above a supply still at zero. bench_vu's current source is on from the start, so VU dips to about -20 mV before it follows VDD up, ending 0.34 V below it. The record is 2 s long, twice the limit, with a 2 ms step limit and breakpoints at 20 points a decade up to 20 ms, so early settling is resolved to about 12 %. This costs about 1300 samples and under 2 s a corner.

Final values are the record's last samples. scripts/post_startup.tcl accepts them only if PD, VPL and OUT each moved less than 2 mV (a fifth of the 10 mV band) over the last 0.5 s, and fails otherwise. settle_ms is the later of the time PD enters its 10 mV band for good and the time V1 last comes within 0.1 V of VDD.

## Results

Runs are `signoff sim signoff/ardlam.toml BENCH --corner CORNER --samples 0` after `make netlist`.

| Figure (loop) | tt | ss_cold | ff_hot |
|---|---|---|---|
| pm_deg at 10 nA | 77.7 | 77.8 | 81.0 (by hand) |
| fc_hz at 10 nA | 145 k | 149 k | 130 k (by hand) |
| gm_db at 10 nA | 37.8 | 38.7 | 37.0 (by hand) |
| pm at 100 pA | 100.7 | 96.1 | loop open |
| pm at 300 pA | 92.5 | 87.2 | 107.1 (by hand) |
| pm at 1 nA | 77.5 | 73.0 | 89.2 (by hand) |
| pm_min_deg (background) | 77.5 (1 nA) | 73.0 (1 nA) | bench fails |
| Amplifier gain, least (background) | 65.4 (100 pA) | 73.9 (100 pA) | 45.5 (300 pA, by hand) |
| Amplifier gain at 10 nA | 74.8 | 76.9 | 61.2 (by hand) |
| V1 at 100 pA, 300 pA, 1 nA, 10 nA (V) | 0.516, 0.553, 0.593, 0.671 | 0.674, 0.707, 0.744, 0.815 | 0.027, 0.213, 0.358, 0.478 |
| VDD less V1 at 10 nA (V) | 0.529 | 0.265 | 0.842 |

At ff_hot the bench fails at 100 pA (see below). The ff_hot figures marked "by hand" come from the same run's files, with the 100 pA records replaced by the 300 pA ones so that scripts/post_loop.tcl would run. The headroom row holds at ss_cold, 1.08 V and 10 nA, where the adapted V1 is 0.815 V, 0.265 V below VDD against the 0.2 V needed.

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

## Design failures

**Amplifier gain of 36 to 43 in the first cut.** The loop bench at tt gave |V1/PD| of 35.5 at 100 pA and 42.5 at 10 nA against the budget of 60. The plan took Q6 as the gain limit, but in single-device sweeps at tt, 40 nA and 0.5 V the lv nMOS gives an intrinsic gain of only 31, 37, 45, 53 and 63 at 0.5, 1, 2, 4 and 8 um, while a 1 um wide lv pMOS has an Early voltage of 15 V at 0.5 um and 28 V at 2 um. A hand sweep of the loop deck at tt (kit default gmin) gave the following, with Q5 at 2u/2u.

| Q2 | Q6 | PD (V) | Gain, 100 pA to 10 nA | pm_min_deg |
|---|---|---|---|---|
| 2u/1u | 1u/2u | 0.144 | 35.5 to 42.5 | 94.8 |
| 2u/4u | 1u/2u | 0.156 | 50.5 to 58.5 | 80.5 |
| 2u/8u | 1u/2u | 0.168 | 59.7 to 68.0 | 73.6 |
| 4u/12u | 1u/2u | 0.143 | 65.4 to 74.8 | 77.5 |
| 4u/12u | 1u/4u | 0.143 | 66.3 to 76.3 | 77.0 |
| 5u/16u | 1u/4u | 0.138 | 71.3 to 82.0 | 72.0 |

Q2 became 4u/12u. The gain is now above 60 at every background at tt and ss_cold, and at 10 nA at ff_hot. Below 10 nA at ff_hot it is unmet (53.4 at 1 nA, 45.5 at 300 pA), because gm/I falls with temperature and V1 is pulled low by the leakage below. A 5u/16u Q2 with a 1u/4u Q6 gave only 57.8 at 1 nA there, so more length is not the cure. A cascode on Q2 would be, but it would change the architecture.

**Loop open at ff_hot and 100 pA.** At ff_hot the operating point at 100 pA has V1 at 0.027 V with VPL at 0.347 V, so the amplifier sits at its low rail and the loop gain never reaches 0 dB, and the loop bench fails there. The start-up bench fails at ff_hot for the same reason, because OUT still creeps by 2.7 mV over the last 0.5 s. The cause is leakage into VPL from Q1 (ardlam_adapt). With 0.35 V on all its terminals and its well at VDD, each of Q1's p+ diffusions takes 1.56 pA from the well at ff, 70 C and 1.32 V, against 17 fA at tt and 27 C, so Q1 must carry more than a picoampere from VPL to V1. At 1.08 V and 70 C the loop is closed at every background. The front end cannot mend this, so it stays open for the adaptive element.

**Coarse start-up record.** The first start-up run let the solver double its step after the ramp, so PD's settling near 0.2 ms fell between samples about 0.1 ms apart. The supply waveform now carries breakpoints at 20 points a decade up to 20 ms. Note also that V1's end value scatters by about 1.5 mV between solver tolerance settings (reltol 1e-3 to 1e-5, with and without abstol=1e-15), because V1 sits above VPL by an amount set by femtoampere currents. The figures use the project's settings.

## Open items

- The loop and start-up benches fail at ff_hot until the leakage into VPL at 100 pA is carried (adaptive element).
- With the present pair (Q3 diode-connected onto VM), a higher VM raises Q1's gate, so vm_slow (0.25 V) is the fastest setting and 0.35 V the slowest. The start-up bench takes VM from vm_slow, which the adaptive element's generator must define.
- The amplifier gain is below 60 at ff_hot below 10 nA.

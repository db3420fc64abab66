# ardlam datasheet

ardlam is an adaptive logarithmic photoreceptor pixel (retino-laminar circuit) for an always-on vision sensor on IHP SG13G2 at 1.2 V. It turns a photocurrent of 100 pA to 10 nA into a logarithmic voltage, passes changes of contrast with a gain of about 10, and forgets a steady scene within milliseconds. The adaptive element is a floating lv pMOS whose gate follows the output through an nMOS source-follower pair, so its conductance grows with the light and is tuned by one bias, VM. A source follower drives the column line. The IP is delivered as five xschem leaf cells, a SPICE pixel and 2-by-2 tile, the tile's layout script for Magic, and a real-number SystemVerilog model.

## Block diagram

```
            VU                              VM
            |                               |
   PD --[ardlam_front]--- V1 ---+---[ardlam_adapt]---+
   |      Q2  Q6  Q5            |   Q1  Q4  Q3  CC    |
 I_ph       ^                   +---[ardlam_divider]--+
 100 fF     |                   |     C1  Cd          |
 (bench)    +------------------ | ------------- VPL --+
                                |
                                +---[ardlam_buffer]--- OUT -- 500 fF (column)
                                          |
                  IREF --[ardlam_bias]-- VBN
```

| Block | Devices | Function |
|---|---|---|
| ardlam_front | Q2 lv nMOS 4/12 um, Q6 lv pMOS 1/2 um, Q5 hv nMOS 2.25/3 um | Common-source amplifier with Q5 returning the photocurrent in subthreshold |
| ardlam_divider | 25 cap_cmim units of 7 um x 7 um, C1 = 2 units, Cd = 23 | Midband gain (C1 + Cd)/C1 |
| ardlam_adapt | Q1 lv pMOS 0.15/0.2 um, Q4 lv nMOS 0.15/16 um, Q3 lv nMOS 0.5/8 um, CC 8 um x 8 um MIM | Floating resistor between V1 and VPL, its gate set from V1 and VM |
| ardlam_buffer | lv nMOS follower 1/0.5 um and sink 1/4 um | Drives the column line |
| ardlam_bias | lv nMOS diode 1/4 um and an rppd filter | Mirrors IREF into the follower's sink |

## Ports

ardlam_pixel has the ports below. ardlam_tile shares VDD, VSS, VU and VM between its four pixels and brings out PD0 to PD3, IREF0 to IREF3 and OUT0 to OUT3.

| Pin | Direction | Range | Connects to |
|---|---|---|---|
| VDD | supply | 1.08 V to 1.32 V | Pixel supply. The reference current is drawn from it too |
| VSS | supply | 0 V | Substrate and ground |
| PD | analog in | 100 pA to 10 nA sunk by the photodiode, node at about 0.14 V | Photodiode cathode (100 fF of junction capacitance in the benches) |
| VU | bias in | about 0.86 V at tt | Amplifier load bias: a diode-connected lv pMOS (1/2 um) fed 40 nA, through 10 kOhm and 1 pF |
| VM | bias in, sinks the pairs' current | 0.12 V to 0.38 V | Adaptation bias from ardlam_vmdrv (below), shared by the array |
| IREF | current in | 50 nA | Reference current into the bias mirror, from the pixel supply |
| OUT | analog out | 0.30 V to 0.43 V adapted at tt (100 pA to 10 nA) | Column line, 500 fF |

The node voltages at tt are operating points on the extracted tile. PD, VM and OUT are printed by `signoff sim signoff/ardlam.toml hipass --corner tt --samples 0` (VM at 1 nA), and VU by char/plots/contrast.sp in `make plots`.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.2 V nominal, 1.08 V to 1.32 V |
| Temperature | 0 C to 70 C (27 C typical) |
| Backgrounds | 100 pA, 1 nA and 10 nA of photocurrent |
| VU | 40 nA into the bias generator's pMOS diode, 10 kOhm and 1 pF to the pixel |
| VM settings | IM of 2.2 nA (slow), 7.4 nA (middle) and 26 nA (fast) into ardlam_vmdrv, through 10 kOhm and 1 pF, with IPHREF at 1 nA. The same settings hold at every corner and the pixel has no trim |
| IREF | 50 nA a pixel |
| Column load | 500 fF |

The locked corners are tt (27 C, 1.2 V), ss_cold (ss, 0 C, 1.08 V, resistors and capacitors at their worst case) and ff_hot (ff, 70 C, 1.32 V, best case). Mismatch is run with 100 fixed-seed samples at ss, 1.08 V, 0 C and 70 C.

## Results on the extracted tile

These figures come from `signoff run signoff/ardlam.toml`, which simulates the extracted 2-by-2 tile with pixel 0 measured (the buffer row on its leaf cells) and VM from ardlam_vmdrv on its schematic, worst over the three corners and the three settings. Margin is measured from the limit.

| Row | Limit | Worst | Corner | Margin | Status |
|---|---|---|---|---|---|
| Contrast step at 100 pA, 10 us edge | at least 25 mV | 36.8 mV | ss_cold | 11.8 mV | met |
| Contrast step at 10 nA, 10 us edge | at least 25 mV | 25.8 mV | ff_hot, fast setting | 0.8 mV | met |
| Contrast step at 1 nA, typical, 10 us edge | at least 25 mV | 43.3 mV | tt | 18.3 mV | met |
| Contrast step at 1 nA, every corner, 10 us edge | at least 25 mV | 39.8 mV | ss_cold | 14.8 mV | met |
| Mismatch yield of the contrast step | at least 0.98 | 0.99 | ss, 0 C and 70 C | 0.01 | met |
| High-pass corner rise, 100 pA to 10 nA | at least 10 | 20.6 | ss_cold | 10.6 | met |
| Midband gain | 8 to 14 | 8.50 to 12.51 | ff_hot, ss_cold | 0.50 | met |
| Adaptation symmetry, decade up and down at 1 nA | at most 2 | 79.5 | ff_hot | | unmet, out of reach |
| VM tuning of tau at 1 nA | at least 10 | 12.6 | tt | 2.6 | met |
| Loop phase margin at 10 nA | at least 45 deg | 94.2 deg | ff_hot | 49.2 deg | met |
| Supply current a pixel | at most 0.5 uA | 0.152 uA | tt | 0.348 uA | met |
| Start-up | at most 1000 ms | 17.8 ms | ff_hot | 982 ms | met |
| Column buffer current (project row, leaf cells) | 35 nA to 65 nA | 61.0 nA | ff_hot | 4.0 nA | met |
| Model against transistors, corner at 1 nA | at most 15 % | 2.62 % | tt | 12.4 % | met |
| Model as delivered (model/params tt set and the defaults), corner at 1 nA (project row) | at most 15 % | 2.62 % | tt | 12.4 % | met |
| Model against transistors, V1's peak after a decade step (project row) | at most 10 % | 2.81 % | tt | 7.2 % | met |
| Model against transistors, settling after a decade step (project row) | at most 2 | 1.97 | tt | 0.03 | met |
| Overshoot of OUT after a decade step (project row) | at most 12.5 mV | 78.2 mV | ff_hot | | unmet, listed |
| Mismatch sigma of the corner at 1 nA (stretch) | at most 0.25 | not measured | tt | | 3 of 100 samples stopped in the fallback |

Every contrast row steps the photocurrent by 0.15 with a 10 us linear edge. The pixel adapts during a slower edge, and at 10 nA and the fast setting a 30 us edge already gives less than 25 mV: the step up there gives 25.3 mV at tt and 14.7 mV at ff_hot (the step deck with its edge set to 30 us in a scratch copy, `signoff sim signoff/ardlam.toml step --corner tt|ff_hot --samples 0`, extracted tile). The edge curve under Curves gives the response against the edge time at 1 nA and tt.

The schematic table and the transistor curves below (`make schematic-rows`, `make plots`, `make edge-plot`) were made before the pixel moved onto the driver, with the bench's rsil generator on VM and the thick-oxide Q3, and are still to be redrawn. The model's results, the main figures and the decade-step table are from the current design.

The symmetry row is out of reach in this topology and is printed as unmet. It is met at tt (1.08 to 1.29) and at ss_cold's fast setting (1.23), but not at ss_cold's slow and middle settings (38.0 and 6.85) nor at any setting at ff_hot (79.5, 15.6 and 2.62 at the slow, middle and fast settings). A decade step asks V1 for 0.9 to 1.1 V of swing. At ss_cold the slow setting's step up is held by the 1.08 V rail only 0.34 V above V1's adapted level, and at ff_hot V1 adapts only 0.39 V above ground, so those records end in Q1's small-signal tail. Three attempts are recorded in doc/design_notes.md and in the limits file, and the row stays listed in signoff/pending. What the pixel does after a decade step is tabled under the main figures below. The stretch row is set by the short Q1 (0.03 um^2 of gate).

`signoff run signoff/ardlam_tile.toml` signs off the drawn tile (SIGNOFF PASS): zero DRC errors in the kit's KLayout deck, LVS matching 144 devices and 16 ports, and the contrast step at 1 nA on the extracted tile at least 39.9 mV (ss_cold). signoff runs no antenna rules on a drawn analog block, so `make antenna` runs the kit's antenna deck on the tile in CI: it finds no violation, and VPL's metal stands at a ratio of about 178 to Q5's gate against the rule's 200.

## Results on the schematic

These come from `make schematic-rows`, which runs each bench with `signoff sim signoff/ardlam.toml BENCH --corner C --schematic --samples 0` at tt, ss_cold and ff_hot, on the xschem netlists of the leaf cells with nominal devices. The mismatch rows and the model rows were not run on the schematic.

| Row | Limit | Worst | Corner | Margin | Status |
|---|---|---|---|---|---|
| Contrast step at 100 pA | at least 25 mV | 37.2 mV | ss_cold | 12.2 mV | met |
| Contrast step at 10 nA | at least 25 mV | 32.5 mV | ss_cold | 7.5 mV | met |
| Contrast step at 1 nA, typical | at least 25 mV | 43.7 mV | tt | 18.7 mV | met |
| Contrast step at 1 nA, every corner | at least 25 mV | 40.2 mV | ss_cold | 15.2 mV | met |
| High-pass corner rise, 100 pA to 10 nA | at least 10 | 17.8 | tt | 7.8 | met |
| Midband gain | 8 to 14 | 8.75 to 10.60 | ff_hot, ss_cold | 0.75 | met |
| Adaptation symmetry | at most 2 | 55.5 | ss_cold, slow setting | | unmet, out of reach (20.6 at ff_hot) |
| VM tuning of tau at 1 nA | at least 10 | 10.7 | ff_hot | 0.7 | met |
| Loop phase margin at 10 nA (loop_schematic bench) | at least 45 deg | 92.1 deg | tt | 47.1 deg | met |
| Supply current a pixel | at most 0.5 uA | 0.159 uA | ff_hot | 0.341 uA | met |
| Start-up | at most 1000 ms | 0.46 ms | ff_hot | 999 ms | met |
| Column buffer current | 35 nA to 65 nA | 61.0 nA | ff_hot | 4.0 nA | met |

## Results of the model

The model (model/ardlam_pixel.sv) writes PD, V1, VPL and VB as charge balances with each device's law, and takes its parameters from the leaf cells at each corner, as the model bench characterises them (model/params holds the sets for tt, ss_cold and ff_hot, written by `make model-params`). Its agreement with the transistors is judged by the locked row and the three project rows above, one of which runs the committed tt set and the module's defaults. The figures below come from `make model-rows`, which puts the benches' stimuli on the model in Icarus with the tt parameters of `signoff sim signoff/ardlam.toml model --corner tt`. They are the model's, not the transistors', and judge nothing.

| Row | Limit | Model, worst over the settings | Transistors at tt (extracted tile) |
|---|---|---|---|
| Contrast step at 100 pA | at least 25 mV | 37.0 mV (fast, down) | 38.2 mV |
| Contrast step at 1 nA, middle setting | at least 25 mV | 42.3 mV (down) | 43.3 mV |
| Contrast step at 10 nA | at least 25 mV | 34.1 mV (fast, up) | 33.2 mV |
| High-pass corner rise, 100 pA to 10 nA | at least 10 | 19.8 (slow) | 20.8 |
| Midband gain | 8 to 14 | 9.30 to 9.84 | 9.89 to 10.65 |
| Corner at 1 nA against the transistors | at most 15 % | 2.62 % (fast) | |
| V1's peak after a decade step to 1 nA | within 10 % | 2.81 % (slow, down) | |
| Settling after a decade step to 1 nA, larger over smaller | at most 2 | 1.97 (fast, up) | |

| Corner (Hz), model / transistors at tt | 100 pA | 1 nA | 10 nA |
|---|---|---|---|
| slow setting | 23.2 / 22.0 | 99.7 / 100.1 | 460 / 458 |
| middle setting | 70.6 / 70.3 | 326 / 331 | 1533 / 1533 |
| fast setting | 227 / 224 | 1137 / 1168 | 5115 / 5277 |

Both sides take VM from ardlam_vmdrv at tt (0.352, 0.275 and 0.198 V at the slow, middle and fast settings), and the model's tt set from that run is the same, figure for figure, as model/params/ardlam_params_tt.svh. The transistors' figures come from `signoff sim signoff/ardlam.toml hipass|step|function --corner tt --samples 0` (corners, midband gain and contrast steps, extracted tile), and the three agreement rows from `signoff sim signoff/ardlam.toml model --corner tt`. The model's corners lie within 5.4 % of the transistors' at every background and setting, and within 2.7 % at 1 nA. Its midband gain lies up to 8 % below the transistors', and its worst contrast steps lie within 1.2 mV of theirs. The symmetry row, the mismatch rows, the loop's phase margin, the supply current, the start-up and the buffer current were not run on the model. The model has no loop to break, no supply current and no mismatch.

## Main figures

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| High-pass corner at 1 nA, slow, middle, fast setting (Hz) | 100, 331, 1168 | 60.5, 199, 716 | 225, 755, 3424 | extracted tile, `signoff run signoff/ardlam.toml` (hipass) |
| The same from the model (Hz) | 99.7, 326, 1137 | | | model, same run (model bench at tt) |
| Adaptation time constant for a contrast step at 1 nA, slow and fast setting (ms) | 1.18, 0.093 | 2.13, 0.159 | 0.513, 0.028 | extracted tile, same run (tuning) |
| Supply current a pixel, worst setting (uA) | 0.152 | | | extracted tile, same run (supply) |

These come from the whole run in CI (`bash .ci/run`), with VM from ardlam_vmdrv at IM of 2.2, 7.4 and 26 nA. The settings are the same currents at every corner, so the corner at 1 nA moves with the corner: at the fast setting it is 0.61 times tt's at ss_cold and 2.9 times at ff_hot.

After a one-decade step of the photocurrent ending at 1 nA (up from 100 pA, down from 10 nA, 10 us edges), the pixel is blind to a contrast step until V1 is back within 3 mV of its final value. The tail's time constant is fitted where V1 is within 50 mV of its final value and no longer crosses it, and the overshoot is how far V1 goes past its final value. The figures come from the same run (adapt, extracted tile), up / down.

| Decade step to 1 nA | Setting | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Time constant, last sample within 2 mV of the extreme to 63 % (us) | slow | 13.7 / 10.6 | 362 / 9.54 | 12.8 / 1017 |
| | middle | 11.5 / 10.4 | 62.8 / 9.17 | 11.1 / 172 |
| | fast | 9.73 / 10.5 | 11.1 / 9.03 | 9.16 / 24.0 |
| Blind time (ms) | slow | 4.83 / 4.22 | 8.44 / 5.22 | 2.07 / 3.90 |
| | middle | 1.24 / 1.25 | 2.52 / 1.26 | 0.057 / 1.01 |
| | fast | 0.293 / 0.348 | 0.479 / 0.322 | 0.191 / 0.215 |
| Tail time constant (ms) | slow | 1.37 / 1.64 | 2.41 / 2.51 | 0.669 / 0.736 |
| | middle | 0.450 / 0.500 | 0.744 / 0.712 | 0.164 / 0.211 |
| | fast | 0.138 / 0.143 | 0.227 / 0.226 | 0.044 / 0.045 |
| Overshoot (mV) | slow | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| | middle | 0.0 / 0.0 | 0.0 / 0.0 | 17.9 / 0.1 |
| | fast | 33.0 / 0.0 | 0.0 / 0.1 | 91.1 / 0.0 |
| Overshoot at OUT (mV) | slow | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| | middle | 0.0 / 0.0 | 0.0 / 0.0 | 15.4 / 0.1 |
| | fast | 28.5 / 0.0 | 0.0 / 0.1 | 78.2 / 0.0 |

The design targets are a blind time of 5 ms or less each way at the slow setting and an overshoot under half the contrast response (about 20 mV). The slow setting is blind for 8.4 ms after the step up and 5.2 ms after the step down at ss_cold, and the step up overshoots by 33 mV at tt's fast setting and by 91 mV at ff_hot's, so a change detector after the pixel would see a false event of the opposite sign there. Both targets are missed for now. The overshoot at OUT is judged by a project row against 12.5 mV, half the contrast floor, and is missed at tt's fast setting and at ff_hot's middle and fast settings.

## VM driver

ardlam_vmdrv holds VM for a whole 16-by-16 array, sinking every pixel's pair current (up to 3.3 uA adapted and 16 uA for a short time after the whole scene brightens). A local regulator (an OTA driving a sink on VM, with a 560 nA pull-up and Miller compensation) holds VM at its reference, and a slow servo moves that reference until 32 replica Q1s, at the adapted state of a replica front end fed 1 nA, carry a share of IM. The share rises with temperature (2.2 to 2.5 times from tt to ff_hot, 0.57 times at ss_cold), so that Q1 stays ahead of its drain junction's leakage at 70 C while ss_cold keeps its contrast step. Every pixel figure above takes VM from the driver, with the other 252 pixels of the array on VM as kit devices.

| Pin | Direction | Range | Connects to |
|---|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V | Pixel supply |
| IM | current in | 2.2 nA (slow), 7.4 nA (middle), 26 nA (fast) | The chip's bias generator, through 10 kOhm with 1 pF on the pin |
| IPHREF | current out | 1 nA | A reference current sunk from the pin, as a photodiode sinks PD |
| VU | bias in | as the pixels' | The amplifier bias line |
| VM | output | 0.12 V to 0.38 V | Every pixel's VM, about 4 pF for the array |

| VM (V), slow / middle / fast | tt | ss_cold | ff_hot |
|---|---|---|---|
| no load | 0.352 / 0.275 / 0.198 | 0.378 / 0.307 / 0.236 | 0.302 / 0.219 / 0.119 |

| Row (project, driver schematic) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VM under 0 to 5 uA of load, worst setting (mV) | at most 1 | 0.104 | 0.043 | 0.609 |
| VM during a whole-array decade step, worst setting (mV) | at most 5 | 4.22 | 3.18 | 10.88 (fast setting, unmet) |
| Loop phase margin, least over the settings with the tile's four pixels alone, 4 pF, and 4 pF with 5 uA (deg) | at least 45 | 65.3 | 50.9 | 50.6 |
| Start-up from a 10 us supply ramp, worst setting (ms) | at most 1 | 0.477 | 0.612 | 0.281 |
| Own supply current (uA) | at most 1 | 0.942 | 0.933 | 0.963 |

These come from `signoff sim signoff/ardlam.toml vmdrv_load|vmdrv_step|vmdrv_loop|vmdrv_startup --corner tt,ss_cold,ff_hot --samples 0`. The loop margin was not run at the 16 uA peak after a brightening, which none of its three loads reaches. Of the crossings of the specification's ranges only the step bench at ff, 70 C, 1.08 V has been run on the driver, and the pixel fails there: the step up at 10 nA and the fast setting gives 24.5 mV at nominal devices, below 25 mV (`signoff sim char/crossings.toml step --corner ff_hot_low --samples 0`, extracted tile). The driver is not drawn yet.

| Area and layout rule | Value | Source |
|---|---|---|
| Pixel | 54.4 um x 54.4 um (2959 um^2) | layout/ardlam_tile.tcl, `make layout` |
| Tile | 108.8 um x 108.8 um (11837 um^2) | `signoff run signoff/ardlam_tile.toml` |
| LU.b, largest distance from N+ outside a well to a substrate tie | 6.77 um against 20 um, margin 13.23 um | `make rules` on the tile's GDS |
| Space beside wide Metal1 | 0.445 um against 0.22 um, margin 0.225 um | `make rules` |
| Space beside wide Metal3, Metal4 | 31.98 um and 4.88 um against 0.24 um | `make rules` |
| Space beside wide Metal5 | 0.700 um against 0.24 um, margin 0.460 um | `make rules` |
| Space beside wide Metal2 and TopMetal2 | no wide line with a neighbour (Metal2), no TopMetal2 | `make rules` |

## Curves

The PNGs below are drawn by `make plots` and `make edge-plot` (transistors) and `make model-plots` (model) with gnuplot, and doc/plots/plots.txt names the run behind each transistor plot. The transistor curves and their captions were drawn before the pixel moved onto the driver, with the bench's rsil generator on VM, and the model curves with VM from the driver.

![Contrast step](plots/contrast_step.png)

The contrast step at the three backgrounds, middle setting, tt, extracted tile. A step of 15 % up or down gives 36 mV to 43 mV at OUT, which then adapts back to within 4 mV of its old level in a few milliseconds.

![Transimpedance at three backgrounds](plots/transimpedance.png)

![Transimpedance at three settings](plots/transimpedance_vm.png)

The transimpedance from PD to OUT, at the three backgrounds (middle setting) and at 1 nA for the three settings, tt, extracted tile, drawn before the pixel moved onto the driver. The corners at 1 nA with the driver are in the main figures.

![Contrast against edge time](plots/edges.png)

The contrast response at OUT for a 0.15 step at 1 nA against the edge time of the step, at the three settings, tt, extracted tile (`make edge-plot`). The gain of about 10 needs a fast edge: a 10 us edge gives 43 to 44 mV at every setting. The pixel adapts during the edge, so at the middle and fast settings the response is about half by 300 us (20 to 26 mV) and 10 to 14 mV at 1 ms, and levels off near 5 mV at 10 ms. The slow setting holds 40 mV up to a 300 us edge and 34 mV at 1 ms. A scene change slower than about a millisecond should be read with the slow setting.

![Adaptation after decade steps](plots/adaptation.png)

Adaptation after a decade step up from 100 pA and down from 10 nA to 1 nA at the three settings, tt, extracted tile.

![Tau against VM](plots/tau_vm.png)

The adaptation time constant, 1/(2 pi fhp) from the AC corner at 1 nA, against the VM bias current at the three corners, extracted tile.

![Mismatch spread](plots/contrast_spread.png)

The contrast step at 1 nA over 100 mismatch samples at tt, extracted tile (`signoff sim signoff/ardlam.toml function --corner tt --samples 100`).

![Model, drifting bar](plots/model_scene.png)

The model over two seconds of a bar 1.5 times the 1 nA background drifting across the pixel, at each setting (`make model-plots`, tt parameters, VM from ardlam_vmdrv). At the slow setting OUT overshoots by about 22 mV as the bar arrives and by 35 mV as it leaves, and is back within 1 mV 4 to 6 ms after the edge ends. At the middle setting the overshoot is 7 and 13 mV and at the fast setting 2 and 4 mV. What stays while the bar covers the pixel is the adapted logarithmic response, 12 mV for a factor of 1.5.

![Model, corner against VM](plots/model_corner.png)

The model's high-pass corner against VM at the three backgrounds, tt parameters, over the range that the driver's settings span at tt (`make model-plots`).

![The 2-by-2 tile](ardlam_tile.png)

The tile as drawn by layout/ardlam_tile.tcl (`make layout-png`).

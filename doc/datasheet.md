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
| ardlam_front | Q2 lv nMOS 4/12 um, Q6 lv pMOS 1/2 um, Q5 hv nMOS 2/2 um | Common-source amplifier with Q5 returning the photocurrent in subthreshold |
| ardlam_divider | 25 cap_cmim units of 7 um x 7 um, C1 = 2 units, Cd = 23 | Midband gain (C1 + Cd)/C1 |
| ardlam_adapt | Q1 lv pMOS 0.15/0.2 um, Q4 lv nMOS 0.15/16 um, Q3 hv nMOS 20/1 um x 4, CC 8 um x 8 um MIM | Floating resistor between V1 and VPL, its gate set from V1 and VM |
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
| VM | bias in, sinks the pairs' current | 2 mV to 150 mV | Adaptation bias: a kit rsil resistor (1 um x 2.86 mm, about 19.6 kOhm) fed 0.1 uA to 7.5 uA, through 10 kOhm and 1 pF |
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
| VM settings | slow 7.5 uA, middle 0.87 uA, fast 0.1 uA into the rsil resistor, giving about 147 mV, 17.4 mV and 2.4 mV at tt with four pixels returning their pairs' current. The same settings hold at every corner and the pixel has no trim |
| IREF | 50 nA a pixel |
| Column load | 500 fF |

The locked corners are tt (27 C, 1.2 V), ss_cold (ss, 0 C, 1.08 V, resistors and capacitors at their worst case) and ff_hot (ff, 70 C, 1.32 V, best case). Mismatch is run with 100 fixed-seed samples at ss, 1.08 V, 0 C and 70 C.

## Results on the extracted tile

These figures come from `signoff run signoff/ardlam.toml`, which simulates the extracted 2-by-2 tile with pixel 0 measured (the buffer row on its leaf cells), worst over the three corners and the three VM settings. Margin is measured from the limit.

| Row | Limit | Worst | Corner | Margin | Status |
|---|---|---|---|---|---|
| Contrast step at 100 pA | at least 25 mV | 36.6 mV | ss_cold | 11.6 mV | met |
| Contrast step at 10 nA | at least 25 mV | 31.7 mV | ss_cold | 6.7 mV | met |
| Contrast step at 1 nA, typical | at least 25 mV | 43.0 mV | tt | 18.0 mV | met |
| Contrast step at 1 nA, every corner | at least 25 mV | 39.5 mV | ss_cold | 14.5 mV | met |
| Mismatch yield of the contrast step | at least 0.98 | 0.98 | ss, 0 C | 0 | met |
| High-pass corner rise, 100 pA to 10 nA | at least 10 | 17.4 | tt | 7.4 | met |
| Midband gain | 8 to 14 | 8.81 to 10.82 | ff_hot, ss_cold | 0.81 | met |
| Adaptation symmetry, decade up and down at 1 nA | at most 2 | 48.1 | ss_cold, slow setting | | unmet |
| VM tuning of tau at 1 nA | at least 10 | 10.3 | ff_hot | 0.3 | met |
| Loop phase margin at 10 nA | at least 45 deg | 92.4 deg | tt | 47.4 deg | met |
| Supply current a pixel | at most 0.5 uA | 0.155 uA | tt | 0.345 uA | met |
| Start-up | at most 1000 ms | 0.53 ms | ff_hot | 999 ms | met |
| Column buffer current (project row, leaf cells) | 35 nA to 65 nA | 61.0 nA | ff_hot | 4.0 nA | met |
| Model against transistors at 1 nA | at most 15 % | 3.87 % | tt | 11.1 % | met |
| Mismatch sigma of the corner at 1 nA (stretch) | at most 0.25 | 0.424 | tt | | missed, gates nothing |

The symmetry row is met at tt and at the middle and fast settings of the other corners, but not at the slow setting at ss_cold (48.1) and ff_hot (18.4), nor at the middle setting at ff_hot (2.05). At ss_cold the slow setting's up step is held by the 1.08 V rail only 0.3 V above V1's adapted level. At ff_hot V1 adapts only 0.36 V above ground, so the down step ends in Q1's small-signal tail. Three attempts are recorded in doc/design_notes.md, and the row stays listed in signoff/pending. The stretch row is set by the short Q1 (0.03 um^2 of gate).

`signoff run signoff/ardlam_tile.toml` signs off the drawn tile (SIGNOFF PASS): zero DRC errors in the kit's KLayout deck, LVS matching 144 devices and 16 ports, and the contrast step at 1 nA on the extracted tile at least 39.8 mV (ss_cold).

## Results on the schematic

These come from `make schematic-rows`, which runs each bench with `signoff sim signoff/ardlam.toml BENCH --corner C --schematic --samples 0` at tt, ss_cold and ff_hot, on the xschem netlists of the leaf cells with nominal devices. The mismatch rows and the model row were not run on the schematic.

| Row | Limit | Worst | Corner | Margin | Status |
|---|---|---|---|---|---|
| Contrast step at 100 pA | at least 25 mV | 37.1 mV | ss_cold | 12.1 mV | met |
| Contrast step at 10 nA | at least 25 mV | 31.8 mV | ss_cold | 6.8 mV | met |
| Contrast step at 1 nA, typical | at least 25 mV | 43.5 mV | tt | 18.5 mV | met |
| Contrast step at 1 nA, every corner | at least 25 mV | 39.9 mV | ss_cold | 14.9 mV | met |
| High-pass corner rise, 100 pA to 10 nA | at least 10 | 17.4 | tt | 7.4 | met |
| Midband gain | 8 to 14 | 8.78 to 12.59 | ff_hot, ss_cold | 0.78 | met |
| Adaptation symmetry | at most 2 | 46.5 | ss_cold, slow setting | | unmet (19.6 at ff_hot) |
| VM tuning of tau at 1 nA | at least 10 | 10.6 | ff_hot | 0.6 | met |
| Loop phase margin at 10 nA (loop_schematic bench) | at least 45 deg | 92.3 deg | tt | 47.3 deg | met |
| Supply current a pixel | at most 0.5 uA | 0.159 uA | ff_hot | 0.341 uA | met |
| Start-up | at most 1000 ms | 0.48 ms | ff_hot | 999 ms | met |
| Column buffer current | 35 nA to 65 nA | 61.0 nA | ff_hot | 4.0 nA | met |

## Results of the model

The model (model/ardlam_pixel.sv) takes its parameters from the leaf cells at each corner, as the model bench characterises them. Its agreement with the transistors is the locked row above. The figures below come from `make model-rows`, which puts the benches' stimuli on the model in Icarus with the tt parameters of `signoff sim signoff/ardlam.toml model --corner tt`. They are the model's, not the transistors', and judge nothing.

| Row | Limit | Model, worst over the settings | Transistors at tt (extracted tile) |
|---|---|---|---|
| Contrast step at 100 pA | at least 25 mV | 39.3 mV (fast, up) | 38.5 mV |
| Contrast step at 1 nA, middle setting | at least 25 mV | 42.2 mV (up) | 43.0 mV |
| Contrast step at 10 nA | at least 25 mV | 35.2 mV (fast, up) | 34.1 mV |
| High-pass corner rise, 100 pA to 10 nA | at least 10 | 17.0 (slow) | 17.4 |
| Midband gain | 8 to 14 | 9.68 to 9.99 | 10.02 to 10.71 |
| Corner at 1 nA against the transistors | at most 15 % | 3.87 % (middle) | |

| Corner (Hz), model / transistors at tt | 100 pA | 1 nA | 10 nA |
|---|---|---|---|
| slow setting | 18.1 / 18.0 | 74.8 / 75.0 | 307 / 314 |
| middle setting | 146 / 153 | 702 / 731 | 3112 / 3154 |
| fast setting | 190 / 198 | 940 / 976 | 4154 / 4206 |

The transistors' figures come from `signoff run signoff/ardlam.toml` (contrast steps and midband gain) and `signoff sim signoff/ardlam.toml hipass --corner tt --samples 0` (corners), both on the extracted tile. The model's corners lie within 5 % of the transistors' at every background and setting. Its midband gain lies 3 % to 10 % below the transistors', and its contrast step at 1 nA is 0.8 mV smaller. The symmetry row, the mismatch rows, the loop's phase margin, the supply current, the start-up and the buffer current were not run on the model. The model has no VB state, no loop to break, no supply and no mismatch.

## Main figures

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| High-pass corner at 1 nA, slow, middle, fast setting (Hz) | 75, 731, 976 | 44, 591, 849 | 157, 1131, 1459 | extracted tile, `signoff run signoff/ardlam.toml` (hipass) |
| The same from the model (Hz) | 74.8, 702.3, 940.2 | | | model, `signoff sim signoff/ardlam.toml model --corner tt` |
| Adaptation time constant for a contrast step at 1 nA, slow and fast setting (ms) | 1.57, 0.116 | 2.69, 0.135 | 0.775, 0.075 | extracted tile, same run (tuning) |
| Adaptation time constant after a decade step up and down to 1 nA, slow setting (us) | 16.6, 14.2 | 565, 11.8 | 13.9, 256 | extracted tile, same run (adapt) |
| The same, middle setting (us) | 11.1, 11.5 | 12.1, 12.1 | 12.5, 25.7 | same |
| The same, fast setting (us) | 10.8, 11.3 | 11.1, 12.0 | 12.1, 23.3 | same |
| Supply current a pixel (uA) | 0.155 | | | extracted tile, same run (supply) |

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

The PNGs below are drawn by `make plots` (transistors) and `make model-plots` (model) with gnuplot, and doc/plots/plots.txt names the run behind each transistor plot.

![Contrast step](plots/contrast_step.png)

The contrast step at the three backgrounds, middle setting, tt, extracted tile. A step of 15 % up or down gives 36 mV to 43 mV at OUT, which then adapts back to within 4 mV of its old level in a few milliseconds.

![Transimpedance at three backgrounds](plots/transimpedance.png)

![Transimpedance at three settings](plots/transimpedance_vm.png)

The transimpedance from PD to OUT, at the three backgrounds (middle setting) and at 1 nA for the three settings, tt, extracted tile. The corner at 1 nA is 75 Hz, 731 Hz and 976 Hz at the slow, middle and fast setting.

![Adaptation after decade steps](plots/adaptation.png)

Adaptation after a decade step up from 100 pA and down from 10 nA to 1 nA at the three settings, tt, extracted tile.

![Tau against VM](plots/tau_vm.png)

The adaptation time constant, 1/(2 pi fhp) from the AC corner at 1 nA, against the VM bias current at the three corners, extracted tile.

![Mismatch spread](plots/contrast_spread.png)

The contrast step at 1 nA over 100 mismatch samples at tt, extracted tile (`signoff sim signoff/ardlam.toml function --corner tt --samples 100`).

![Model, drifting bar](plots/model_scene.png)

The model over two seconds of a bar 1.5 times the 1 nA background drifting across the pixel, at each setting. At the slow setting OUT overshoots by about 28 mV as the bar arrives and by 44 mV as it leaves, and recovers within a few milliseconds. At the middle and fast settings OUT follows the 5 ms edges with little overshoot. What stays while the bar covers the pixel is the adapted logarithmic response, 12 mV for a factor of 1.5.

![Model, corner against VM](plots/model_corner.png)

The model's high-pass corner against VM at the three backgrounds, tt parameters.

![The 2-by-2 tile](ardlam_tile.png)

The tile as drawn by layout/ardlam_tile.tcl (`make layout-png`).

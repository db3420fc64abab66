# adapt_symmetry, attempt 3: the wide Q3 with CC, and the kept design

## What changed

Attempt 1's wide Q3 met tuning and attempt 2's CC balanced the middle and fast settings, so this attempt combined them and swept Q3 (6u/1u, 20u/1u and an lv 0.5u/8u), CC (6 um and 8 um squares), the divider units (4 um and 7 um) and the settings. The kept design is Q3 20u/1u, CC 8 um x 8 um (about 100 fF) and 7 um units, with the settings moved to 7.5, 0.87 and 0.1 uA on the extracted tile.

## Run

The variants ran in exploration decks made from the schematic decks of `signoff sim signoff/ardlam.toml BENCH --corner CORNER --schematic --samples 0` (adapt, tuning and step) with the adapt cell, the divider and the settings replaced, at tt, ss_cold and ff_hot, printing with a 20 us step. The last two lines are `signoff run signoff/ardlam.toml` on the extracted tile. The final line is the same design after Q5's resize to 2.25u/3u, with the adapt bench's step held at 0.2 us for 2 ms after each decade step (`signoff run signoff/ardlam.toml`, extracted tile).

## Figures

| Variant | Settings (uA) | tau_ratio tt (slow, middle, fast) | ss_cold | ff_hot | tau_range (tt, ss_cold, ff_hot) | Least step (mV) |
|---|---|---|---|---|---|---|
| Q3 6u/1u, CC 6 um | 7, 1.45, 0.3 | 1.22, 1.29, 1.42 | 29.3, 1.52, 1.21 | 2.06, 2.18, 2.04 | 9.67, 13.5, 7.40 | 32.0 (ss_cold) |
| Q3 20u/1u, CC 6 um | 8, 1.55, 0.3 | 1.53, 1.06, 1.13 | 20.3, 1.36, 1.66 | 14.2, 2.76, 2.46 | 14.4, 21.1, 10.8 | 26.6 (ff_hot) |
| Q3 lv 0.5u/8u, CC 6 um | 15, 9.25, 5.7 | 1.19, 1.29, 2.14 | 1.50, 1.86, 1.60 | 30.3, 4.44, 2.05 | 18.9, 29.5, 13.5 | 7.3 (ss_cold, fast, 10 nA) |
| Q3 20u/1u, CC 8 um, 7 um units | 8, 1.55, 0.3 | 1.17, 1.18, 1.21 | 53.7, 1.19, 1.01 | 22.5, 2.15, 2.10 | 14.9, 22.0, 11.0 | 32.4 (ss_cold) |
| the same, extracted tile | 8, 1.55, 0.3 | 1.10, 1.01, 1.04 | 57.7, 1.13, 1.06 | 20.7, 2.12, 1.95 | 14.8, 21.8, 11.0 | midband gain 14.42 at ss_cold, slow, 100 pA |
| kept, extracted tile | 7.5, 0.87, 0.1 | 1.17, 1.03, 1.04 | 48.1, 1.00, 1.08 | 18.4, 2.05, 1.92 | 13.6, 19.9, 10.3 | 31.7 (ss_cold) |
| kept, Q5 2.25u/3u, 0.2 us step | 7.5, 0.87, 0.1 | 1.16, 1.03, 1.07 | 51.1, 1.22, 1.12 | 21.0, 2.36, 2.16 | 14.0, 21.6, 10.7 | 32.4 (ss_cold) |

## Outcome

No variant brought every corner and setting within 2. The kept design is met at tt and at the middle and fast settings of ss_cold, and fails at the slow setting of ss_cold (51.1, step up) and ff_hot (21.0, step down) and at ff_hot's middle and fast settings (2.36 and 2.16).

The cause is the room that V1 has. A decade step asks V1 for 0.9 to 1.1 V of swing, while it has 0.34 V to the 1.08 V rail at ss_cold and 0.39 V to ground at ff_hot, so V1 clips. The 63 % point falls in the fast phase only if Q1, driven by the clipped swing, finishes VPL's move of about 70 mV while V1 is still on the rail. At the slow setting Q1 cannot, and those records read the small-signal tail. A slow setting weak enough for the tuning row cannot finish that move at ss_cold. Meeting it there needs a slow setting of 3.3 uA or less, which leaves a tuning range of about 3.6 against the specification's 10 (design review R32). The row therefore stays printed as unmet, and the blind time, tail and overshoot after each decade step are given beside it.

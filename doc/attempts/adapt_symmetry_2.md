# adapt_symmetry, attempt 2: a capacitor from V1 to VB

## What changed

After a decade step down V1 falls to the low rail, and Q4 and Q3 both turn off, so nothing carries VB down with V1 and Q1 stays nearly off. We added CC, a cap_cmim from V1 to VB, so that V1's fall is carried onto VB and Q1 turns on hard. This attempt kept the first cut's 2u/1u Q3, 4 um divider units and the 5, 1 and 0.3 uA settings, and swept CC over square plates of 2 to 6 um.

## Run

Exploration decks outside the repository, made from the schematic deck of `signoff sim signoff/ardlam.toml adapt --corner CORNER --schematic --samples 0` with CC added to the adapt cell, at tt, ss_cold and ff_hot, printing with a 20 us step. The tuning bench was not run, because CC does not move the operating point.

## Figures

| CC | Corner | tau_ratio, slow | middle | fast |
|---|---|---|---|---|
| 3 um x 3 um (about 14 fF) | tt | 1.00 | 1.42 | 1.49 |
| | ss_cold | 18.9 | 1.15 | 1.34 |
| | ff_hot | 16.3 | 6.79 | 3.86 |
| 6 um x 6 um (about 55 fF) | tt | 1.16 | 1.16 | 1.25 |
| | ss_cold | 28.3 | 1.47 | 1.51 |
| | ff_hot | 2.47 | 1.84 | 1.90 |

## Outcome

CC fixed the middle and fast settings at tt and ss_cold. Two cases stayed out of reach. At ss_cold and the slow setting the up step became the slow one, because V1 adapted at 0.75 V can rise only 0.3 V before the 1.08 V rail, and CC makes the down step faster still. At ff_hot V1 adapts at 0.36 V with about 0.3 V of room below it, so the down step reaches its 63 % point in Q1's small-signal tail, and the slow setting's VB floor sits on a VM of about 0.18 V.

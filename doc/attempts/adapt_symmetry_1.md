# adapt_symmetry, attempt 1: a wider Q3

## What changed

The first cut's pair had a 2u/1u thick-oxide Q3, 4 um divider units and VM settings of 5, 1 and 0.3 uA into the rsil generator. Its down step was the slow one, because after it V1 sits on the low rail, Q4 is off and VB rests on its floor at VM plus Q3's drop. We widened Q3 to 20u/1u (4 fingers), which lowers that drop by 60 to 80 mV, lowers VB at every setting and lets the slow setting move up, and moved the settings to 9, 1.64 and 0.3 uA. Nothing else changed.

## Run

Exploration decks outside the repository, made from the schematic decks of `signoff sim signoff/ardlam.toml adapt --corner CORNER --schematic --samples 0` and the same for tuning and step, with the adapt cell and the three settings replaced, at tt, ss_cold and ff_hot. The adapt deck then printed with a 20 us step. tau_ratio is the larger over the smaller adaptation time constant at 1 nA, decade up from 100 pA and decade down from 10 nA.

## Figures

| Design | Corner | tau_ratio, slow | middle | fast | tau_range |
|---|---|---|---|---|---|
| Starting point (2u/1u Q3; 5, 1, 0.3 uA) | tt | 16.4 | 4.18 | 3.44 | 4.76 |
| | ss_cold | 1.39 | 3.48 | 3.08 | 6.10 |
| | ff_hot | 21.0 | 4.89 | 3.97 | 3.83 |
| 20u/1u Q3; 9, 1.64, 0.3 uA | tt | 73.5 | 5.72 | 3.90 | 19.7 |
| | ss_cold | 3.95 | 7.93 | 4.88 | 29.5 |
| | ff_hot | 32.5 | 4.33 | 2.39 | 13.7 |

The least contrast step was 26.2 mV (ff_hot, fast setting, 10 nA).

## Outcome

The wide Q3 met the tuning row at every corner, and it is kept in every later design. It did not help symmetry: every setting stayed above 2 at every corner, and the slow setting got worse at tt (73.5), because the down step still ends with VB on its floor.

# ardlam

ardlam is an adaptive logarithmic photoreceptor pixel for an always-on vision sensor, on IHP
SG13G2 at 1.2 V. It follows the retino-laminar circuit of "Silicon Retina with Adaptive Filtering
Properties" (section 2). A feedback transistor held in subthreshold by a high-gain amplifier turns
the photocurrent into a logarithmic voltage, a capacitive divider gives the transient response its
gain over the adapted response, and a floating pMOS resistor closes the slow path. The resistor's
gate is set from the output by an nMOS source-follower pair and the bias VM, so its conductance
grows with the light and can be tuned. A capacitor from the output to that gate carries a fast fall
of the output onto it, which speeds the adaptation to a darker scene. A source follower drives the
column line. The datasheet is [doc/datasheet.md](doc/datasheet.md).

```
            VU                              VM
            |                               |
   PD --[ardlam_front]--- V1 ---+---[ardlam_adapt]---+
   |      Q2  Q6  Q5            |   Q1  Q4  Q3  CC    |
 I_ph       ^                   +---[ardlam_divider]--+
 100 fF     |                   |     C1  Cd          |
 (bench)    +------------------ | ------------- VPL --+
                                |
                                +---[ardlam_buffer]--- OUT -- 500 fF (bench)
                                          |
                  IREF --[ardlam_bias]-- VBN
```

## Results

Figures from `signoff run signoff/ardlam.toml` on the extracted 2-by-2 tile (the buffer row on its
leaf cells), worst over the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C) and ff_hot (ff,
1.32 V, 70 C) and over the three VM settings, with VM from ardlam_vmdrv on its schematic (signoff marks the rows "on the schematic" for that reason). The tile itself is
signed off by `signoff run signoff/ardlam_tile.toml` (SIGNOFF PASS).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Contrast step at 100 pA | at least 25 mV | 36.8 mV | ss_cold | met |
| Contrast step at 10 nA | at least 25 mV | 25.8 mV | ff_hot, fast setting | met |
| Contrast step at 1 nA | at least 25 mV | 39.8 mV | ss_cold | met (43.3 mV at tt) |
| Contrast step at 1 nA, tile's own run | at least 25 mV | met | every corner | met (SIGNOFF PASS) |
| Mismatch yield of the contrast rows | at least 0.98 | 0.99 | ss_cold, 0 C and 70 C | met |
| High-pass corner rise, 100 pA to 10 nA | at least 10 | 20.6 | ss_cold | met |
| Midband gain | 8 to 14 | 8.50 to 12.51 | ff_hot, ss_cold | met |
| VM tuning of tau at 1 nA | at least 10 | 12.6 | tt | met |
| Adaptation symmetry, decade up and down to 1 nA | at most 2 | 79.5 | ff_hot | unmet, out of reach |
| Loop phase margin at 10 nA | at least 45 deg | 94.2 deg | ff_hot | met |
| Supply current a pixel | at most 0.5 uA | 0.152 uA | tt | met |
| Start-up | at most 1000 ms | 17.8 ms | ff_hot | met |
| Column buffer current (project row, leaf-cell schematic) | 35 to 65 nA | 61.0 nA | ff_hot | met |
| Model against transistors, corner at 1 nA (model bench) | at most 15 % | 2.62 % | tt | met |
| Model as delivered (model/params tt set and the defaults), corner at 1 nA (project row) | at most 15 % | 2.62 % | tt | met |
| Model against transistors, V1's peak after a decade step (project row) | at most 10 % | 2.81 % | tt | met |
| Model against transistors, settling after a decade step (project row) | at most 2 | 1.97 | tt | met |
| Overshoot of OUT after a decade step (project row) | at most 12.5 mV | 78.2 mV | ff_hot | unmet, listed |
| VM driver: VM under 0 to 5 uA of load (project row) | at most 1 mV | 0.61 mV | ff_hot | met |
| VM driver: VM during a whole-array decade step (project row) | at most 5 mV | 10.9 mV | ff_hot, fast setting | unmet, listed |
| VM driver: loop phase margin (project row) | at least 45 deg | 50.6 deg | ff_hot | met |
| VM driver: start-up (project row) | at most 1 ms | 0.61 ms | ss_cold | met |
| VM driver: own supply current (project row) | at most 1 uA | 0.963 uA | ff_hot | met |

The contrast rows step the photocurrent with a 10 us linear edge. At 10 nA and the fast setting
the pixel adapts during a slower edge, and a 30 us edge gives 25.3 mV at tt and 14.7 mV at ff_hot,
below the row (doc/datasheet.md). At ff, 70 C and 1.08 V, a crossing of the specification's ranges,
the 10 nA step at the fast setting gives 24.5 mV and fails (signoff/pending).

The symmetry row is out of reach in this topology (three recorded attempts in doc/attempts and the
analysis in doc/design_notes.md), and it stays printed as unmet. The adapt bench prints beside it the
blind time, the tail's time constant and the overshoot after each decade step. The overshoot at OUT
grew to 78 mV at ff_hot with the tilted driver, which makes Q1 stronger there, and CC's size is the
lever still to be tried. Every open item, with its reason, is in signoff/pending, and every figure's
run is in doc/design_notes.md.

VM comes from ardlam_vmdrv, which holds it for a whole 16-by-16 array: a local regulator sinks the
pairs' current, and a servo sets its target until 32 replica Q1s at a 1 nA reference photocurrent
carry a share of the setting current IM. The share rises with temperature, so that Q1 stays ahead of
its drain junction's leakage at 70 C. The pair's Q3 is a thin-oxide 0.5u/8u diode, which puts VM
between 0.12 and 0.38 V where the servo has room. The benches feed IM of 2.2, 7.4 and 26 nA (slow,
middle, fast) through 10 kOhm and 1 pF, the same at every corner, and the other 252 pixels of the
array load VM as kit devices (doc/design_notes.md, VM driver).

![The 2-by-2 tile](doc/ardlam_tile.png)

The tile as drawn by layout/ardlam_tile.tcl, four mirrored pixels each with its 5-by-5 capacitor
array, pictured by `make layout-png` from the GDS that `make layout` writes.

## Running it

Two commands do everything on a fresh machine of this project's kind, from the project's root:

| Command | What it does |
|---|---|
| `bash .ci/run` | The main job: checks and installs the tools, netlists the leaf cells from xschem, draws the tile in Magic, runs the kit's antenna deck on it (`make antenna`), runs the tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. |
| `make test` | The project's own tests (the Tcl measurements behind the benches and the model bench, the model in Icarus, the plot data, the layout's rule script and the antenna report reader). |

The sign-off needs `signoff`, a tested command installed on this machine kind (`signoff help`).
The project writes no checks of its own for what it judges. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, and CI accepts it. ngspice, xschem, Magic, KLayout, Tcl 8.6 with tcltest and the
IHP SG13G2 PDK under `$PDK_ROOT` are needed as well, and Icarus Verilog for the model. The datasheet's
plots need gnuplot (Debian's gnuplot-nox), which CI does not use.

A whole CI run (`bash .ci/run` in a fresh clone with an empty HOME) took 2251 s on 8 cores, over
the 30 minutes aimed at (2103 s of it in the rows of `signoff run signoff/ardlam.toml`, where the
step bench's fallback runs in 0.1 ms steps), most of it in the 200 mismatch samples of the step
bench on the extracted tile, in the adapt bench (its step held at 0.2 us for 2 ms after each decade
step) and in the model bench (the decade steps on the tile, and the model at tt on the fresh and the
delivered parameter sets). ngspice's transient fallback ran in 81 and 95 of those 100 step samples
at 0 C and 70 C and in a few nominal runs at ss_cold. Every bench checks that pixel 0 is adapted before its
stimulus, so a state that the fallback left unsettled stops the run or fails its sample.

While designing, one bench at one corner is run with

    make all
    signoff sim signoff/ardlam.toml step --corner tt --samples 0

More targets run outside CI, and their results are in doc/design_notes.md:

| Target | What it does |
|---|---|
| `make window` | VM sweep of the adapted state at the process, temperature and supply ends, with Q1 2.05 sigma weak and strong |
| `make crossings` | Each block's shortest bench at the crossings of the specification's ranges (char/crossings.toml) |
| `make rules` | LU.b and wide-metal spacing margins of the tile's GDS (scripts/tile_rules.drc) |
| `make antenna` | The kit's antenna deck on every drawn block, failing on any violation (CI runs it, because signoff runs no antenna rules on a drawn analog block) |
| `make tolerance` | hipass and adapt at tt and ss_cold with abstol and chgtol ten times tighter than the configuration's, beside the same runs as configured |
| `make layout-png` | The PNG of the tile in doc/, committed with this target as its generator |
| `make kappa`, `make leakage` | Subthreshold slopes of the pixel's devices, and the currents into VPL at 100 pA and ff_hot |
| `make plots` | The datasheet's transistor curves in doc/plots, committed with this target as their generator, among them the contrast response against edge time (`make edge-plot`) |
| `make model-plots`, `make model-rows` | Two seconds of a drifting bar and the corner against VM on the model, and the benches' stimuli on the model, for the datasheet |
| `make schematic-rows` | Every bench on the schematic at the three corners, for the datasheet |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | The five leaf cells of the pixel and the VM driver, one block a schematic |
| spice/ | ardlam_pixel and ardlam_tile, hand-written above the leaf cells |
| layout/ | The Tcl script that draws the tile in Magic, and the PNG script |
| benches/ | One ngspice deck per bench, with the bench models of the bias generator and the tile fixture in include/, and the model bench's characterisation decks in model/ |
| model/ | The real-number SystemVerilog model of the pixel and its testbenches |
| scripts/ | Tcl measurements that the benches use, the extracted loop and model benches, and the layout's rule script |
| char/, mk/ | Characterisation decks, the crossings configuration, and the make targets that run them |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| tests/ | Tests of the measurements and the rule script, with their inputs and the planted faults in tests/cases/ |
| doc/ | Datasheet, its plots, design notes, the design review, and the records of the attempts at the symmetry row in doc/attempts |

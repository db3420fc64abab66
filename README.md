# ardlam

ardlam is an adaptive logarithmic photoreceptor pixel for an always-on vision sensor, on IHP
SG13G2 at 1.2 V. It follows the retino-laminar circuit of "Silicon Retina with Adaptive Filtering
Properties" (section 2). A feedback transistor held in subthreshold by a high-gain amplifier turns
the photocurrent into a logarithmic voltage, a capacitive divider gives the transient response its
gain over the adapted response, and a floating pMOS resistor closes the slow path. The resistor's
gate is set from the output by an nMOS source-follower pair and the bias VM, so its conductance
grows with the light and can be tuned. A source follower drives the column line.

```
            VU                              VM
            |                               |
   PD --[ardlam_front]--- V1 ---+---[ardlam_adapt]---+
   |      Q2  Q6  Q5            |     Q1  Q4  Q3      |
 I_ph       ^                   +---[ardlam_divider]--+
 100 fF     |                   |     C1  Cd          |
 (bench)    +------------------ | ------------- VPL --+
                                |
                                +---[ardlam_buffer]--- OUT -- 500 fF (bench)
                                          |
                  IREF --[ardlam_bias]-- VBN
```

## Results

Figures from `signoff run signoff/ardlam.toml` on the schematic (xschem leaf cells with estimated
wire loads, no layout yet), worst over the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C) and
ff_hot (ff, 1.32 V, 70 C) and over the three VM settings of the bench's bias generator.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Contrast step at 100 pA | at least 25 mV | 36.5 mV | ss_cold | met |
| Contrast step at 10 nA | at least 25 mV | 34.9 mV | ss_cold | met |
| Contrast step at 1 nA | at least 25 mV | 39.3 mV | ss_cold | met (42.2 mV at tt) |
| High-pass corner rise, 100 pA to 10 nA | at least 10 | 17.6 | tt | met |
| Midband gain | 8 to 14 | 8.63 to 10.63 | ff_hot, ss_cold | met |
| Loop phase margin at 10 nA | at least 45 deg | 78.1 deg | tt | met |
| Supply current a pixel | at most 0.5 uA | 0.151 uA | tt | met |
| Start-up | at most 1000 ms | 0.543 ms | ff_hot | open, ss_cold not measured |
| Adaptation symmetry, decade up and back | at most 2 | 72.5 | ff_hot | unmet |
| VM tuning of tau at 1 nA | at least 10 | 3.83 | ff_hot | unmet |
| Mismatch yield of the contrast rows | at least 0.98 | 0.34 | ss_cold, 70 C | unmet |
| Model against transistors | at most 15 % | | | model not built |

The high-pass corner is near 770 Hz at 1 nA (hipass, tt, middle VM setting, schematic), far above
the paper's pixel. Q1's drain junction leaks about 0.2 pA onto VPL at ff_hot (`make leakage`,
schematic), and Q1 must carry ten times that at 100 pA. Every unmet row, with
its reason, is in signoff/pending, and the attempts are in doc/design_notes.md.

## Running it

Two commands do everything on a fresh machine of this project's kind, from the project's root:

| Command | What it does |
|---|---|
| `bash .ci/run` | The main job: checks and installs the tools, netlists the leaf cells from xschem, runs the tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. |
| `make test` | The project's own tests (the Tcl measurements behind the benches). |

The sign-off needs `signoff`, a tested command installed on this machine kind (`signoff help`).
The project writes no checks of its own for what it judges. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, and CI accepts it. ngspice, xschem, Tcl 8.6 with tcltest and the IHP SG13G2 PDK
under `$PDK_ROOT` are needed as well.

A whole CI run (`bash .ci/run` in a fresh clone with an empty HOME) took 308 s on 8 cores, most of it
in the 200 mismatch samples of the step bench.

While designing, one bench at one corner is run with

    make netlist
    signoff sim signoff/ardlam.toml step --corner tt --samples 0

Two more targets run outside CI. `make kappa` extracts the subthreshold slope factors of the
pixel's devices, and `make leakage` prints the currents into VPL against Q1's at 100 pA and
ff_hot. Their results are in doc/design_notes.md.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | The five leaf cells, one block a schematic |
| spice/ | ardlam_pixel and ardlam_tile, hand-written above the leaf cells |
| benches/ | One ngspice deck per bench, with the bench models of the bias generator and the tile fixture in include/ |
| scripts/ | Tcl measurements that the decks' post scripts use |
| char/, mk/ | Characterisation decks and the make targets that run them |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | Tests of the measurements, with their small inputs in tests/cases/ |
| doc/ | Design notes and the design review |

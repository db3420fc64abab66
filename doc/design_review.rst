Design review
=============

The plan was reviewed by reading before any design work, and the findings below were taken into the
architecture. A second reading of the corrected plan added S1 and S2, and the review after the first
cut added R14 to R23. The change to a wide Q3, the capacitor CC from V1 to VB and 7 um divider units
was reviewed once more before it was kept, by simulation of the changed cells (R24 to R29). The review of the drawn tile and the model, which ran the benches and the kit's decks, added R30 to R35 and R38 to R41 (R36, R37 and R42 onward concern the VM driver and the array). Each finding keeps its failing
case, its severity, the fix and the run that shows it fixed. Runs are ``signoff sim
signoff/ardlam.toml BENCH --corner CORNER`` unless a make target is named, and ``signoff run
signoff/ardlam.toml`` runs every one of them at tt, ss_cold and ff_hot. Figures quoted for R1 to
R13, S1 and S2 are from that run on the first cut's schematic, except the leakage figures, which
``make leakage`` printed (schematic, ff_hot). Figures quoted for R14 onward are from that run on
the extracted tile of the current design unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The paper's pair gives Q1's gate the slope a = kappa_4, so with the kit's kappa (0.83 to
       0.85) the corner rises only 3 to 6 times from 100 pA to 10 nA, at every corner.
     - serious
     - Kappa is extracted first and both arrangements were compared. The kept pair has Q3 as
       Q4's diode-connected load with its source on VM, so a = kappa_4/(1 + kappa_3), about 0.5,
       and the rise is 17.6 to 21.2.
     - ``make kappa``; hipass (fhp_ratio) at tt, ss_cold, ff_hot
   * - R2
     - A one-decade step clips V1 at both rails by different amounts, so the two adaptation time
       constants differ by far more than 2, and a tau read on OUT depends on which end of the
       clipped plateau is taken.
     - serious
     - tau is read on V1 from the last sample within 2 mV of the extreme, and the clip levels are
       printed. The pair's slope is aimed at kappa_p a of 0.55 to 0.6.
     - adapt (tau_up_ms, tau_down_ms, tau_ratio, v1_clip_high_v, v1_clip_low_v) at every corner
   * - R3
     - The corner is g_a/(2 pi C1), not g_a over C1 + Cd, so Q1's current and the leakage budget
       were 12.5 times off.
     - serious
     - The corner is g_a/(2 pi C1) in every budget, and the bench reads it from the transimpedance.
     - hipass at tt
   * - R4
     - A thin-oxide feedback transistor leaks more onto VPL through its gate than Q1 carries at
       100 pA.
     - serious
     - Q5 is a sg13_hv_nmos, whose model has no gate current. Q1's own drain junction leaks
       about 0.2 pA onto VPL at ff_hot even at the kit's least width, so Q1 is 0.15 um wide and
       carries about 2.9 pA at 100 pA there (leakage 7 % of it).
     - ``make leakage`` (100 pA, ff_hot); hipass at ff_hot
   * - R5
     - Four reference diodes on one IREF pin starve the buffers, or with four times the current
       the supply bench reads the tile's current against one pixel's limit.
     - serious
     - The tile has one IREF pin a pixel, and idd_ua is the tile's supply current less the four
       photocurrents, over four, with every IREF fed from the pixel supply.
     - supply at tt (idd_ua, buffer currents)
   * - R6
     - Start-up at the slowest VM setting missed the plan's own 100 ms.
     - serious
     - VM settles through its line at once. The start-up row is 1 s, with a 0.5 s design target.
     - startup at every corner
   * - R7
     - The loop peaks by about 3 dB between 100 pA and 1 nA, so a plateau read at the maximum
       gives a wrong gain and a corner on the resonance flank.
     - serious
     - The plateau is read where the response is flattest and peaking_db is printed. The loop
       bench prints the least margin over 100 pA, 300 pA, 1 nA and 10 nA.
     - hipass (peaking_db) and loop (pm_min_deg) at every corner
   * - R8
     - The buffer slew was given in V/ms.
     - minor
     - 50 nA into 500 fF is 0.1 V/us.
     - supply (buffer currents)
   * - R9
     - With 0.1 V under Q6 at the peak of the swing, the amplifier gain is capped near 50 at 0 C.
     - minor
     - Adapted V1 stays at least 0.2 V below VDD at ss_cold and 10 nA.
     - step at ss_cold
   * - R10
     - The diode-loaded pair cannot pull Q1's gate below VM, so after a down step Q1 is starved
       and the recovery slows by orders of magnitude.
     - serious
     - Q3 is a thick-oxide diode, whose 0.4 V drop lets VB fall with V1 before it reaches VM, and
       the pair carries about 0.8 nA. The adapt bench prints VB at each extreme.
     - adapt (vb_high_v, vb_low_v) at every corner
   * - R11
     - Decade steps from 1 nA to 10 nA and to 100 pA end two decades apart, so the symmetry row
       contradicted the rise row.
     - serious
     - The bench steps up from 316 pA to 3.16 nA and back, as in the paper's figure 5. The limit
       of 2 stays.
     - adapt at every corner
   * - R12
     - A fixed VM voltage lets the corner follow V1's level over temperature, and a 125 mV span
       gives only about 7:1 at 70 C.
     - minor
     - VM comes from one bench model of the bias generator (a kit resistor fed by a bench
       current) with the same settings at every corner. V1's level is followed inside the pair,
       because Q3 is a thick-oxide diode like Q5.
     - tuning and hipass at ff_hot
   * - R13
     - A short thick-oxide Q5 has a threshold about 0.3 V higher and takes the headroom.
     - minor
     - Q5 is 2 um long.
     - step at ss_cold
   * - S1
     - With V1 clipping at the rails, the clip room moves with the supply and with V1's adapted
       level over temperature, so the symmetry ratio spreads by about 18 before process.
     - serious
     - Held. Clamping V1 against VPL was studied and not built: the slow step is the down step,
       so a clamp below VPL slows it further, and no kit device on VPL can clamp above it
       without leaking as much as the budget. The row stays unmet (3.72 to 72.5).
     - adapt at every corner and VM setting
   * - S2
     - VM as a plain bench voltage lets each corner or bench use a VM of its own, a hidden trim,
       and a setting that the user may choose can fail.
     - serious
     - Held. VM now comes from one generator model with the same slow, middle and fast settings
       at every corner, and step, hipass and adapt print a value at each. This showed that a
       9 uA slow setting railed the loop at 100 pA, so the slow end was lowered to 5 uA and the
       tuning row is now unmet.
     - step, hipass and adapt at every corner and setting; tuning
   * - R14
     - A step from 316 pA to 3.16 nA and its return end one decade apart, so their small-signal
       tails differ by 10^E, which the rise row forces to 3.16 or more against a limit of 2.
     - serious
     - The row compares a step up from 100 pA and a step down from 10 nA, both ending at 1 nA.
       The limit is unchanged. The row is still unmet: 1.03 to 1.17 at tt, 1.00 to 48.1 at
       ss_cold and 1.92 to 18.4 at ff_hot over the three settings.
     - adapt at every corner and setting
   * - R15
     - The first leakage estimate was about 150 times low. Q1's narrowest p+ diffusion leaks
       139 fA at tt and 70 C and 174 fA at ff_hot, which set the corner near 770 Hz.
     - serious
     - The window is measured on the pixel with every current on VPL (``make window``). The
       corner at 1 nA is a datasheet figure with a target of 100 Hz or less.
     - ``make window``; hipass (fhp_1n_hz)
   * - R16
     - The VM range gave only 3.8 to 6.1 of tuning, and the slow setting failed in mismatch.
     - serious
     - The mismatch failures came from unsettled starting points (R17). Q3 became 20 um wide, so
       VB sits lower at every setting and the weak Q1's floor at 100 pA still sets the slow end.
       The settings are 7.5, 0.87 and 0.1 uA, and the tuning range is 10.3 to 19.9 (extracted
       tile). The mismatch yield is 0.98 at 0 C and 1.00 at 70 C.
     - tuning; step (mismatch_yield) at ss_cold; ``make window``
   * - R17
     - At the slow end ngspice's operating point fell back to a 10 us transient that left V1 on
       a rail, and the step records and mismatch samples started from there.
     - serious
     - Every bench falls back to one second of transient in 0.3 ms steps, and stops with an
       error when V1 is more than 30 mV from VPL before its stimulus.
     - every bench; step with 100 samples at ss_cold, 0 C and 70 C
   * - R18
     - A table of device currents beside the leakage picks a slow setting that loses the
       adapted state on the pixel.
     - serious
     - The window is found on the pixel from settled points, with Q1's threshold at -2.05, 0
       and +2.05 sigma and every current on VPL printed.
     - ``make window``
   * - R19
     - Q1's well follows VDD, so a higher supply weakens Q1, and the window left the supply out.
     - serious
     - The window sweep runs at 1.08 V and 1.32 V. At ss and 1.32 V the 7.5 uA slow setting
       loses the adapted state at 100 pA (V1 36 mV above VPL at 0 C), so the hipass bench stops
       at those crossings. They are listed as open, and the locked corners hold.
     - ``make window``; ``make crossings``
   * - R20
     - Raising VM lifts Vb's floor faster than Vb's adapted level, so the down step loses room
       at the slow setting and no lever that is the same at every setting brings all three
       within 2.
     - serious
     - Partly fixed. CC (about 100 fF from V1 to VB) carries V1's fall onto VB while Q4 and Q3
       are off, so the down step no longer waits on the floor. The row is met at tt and at the
       middle and fast settings at ss_cold, and stays unmet at the slow setting at ss_cold (48.1,
       the 1.08 V rail holds the up step) and ff_hot (18.4), and at ff_hot's middle setting
       (2.05), after three recorded attempts.
     - adapt at every corner and setting
   * - R21
     - The start-up bench passed a pixel stuck at the low rail, because V1 was only checked
       against VDD.
     - serious
     - Settling means PD within 10 mV of its settled operating point and V1 at least 0.1 V from
       both rails, and a record that ends otherwise fails. Start-up now has a figure at every
       corner (0.055 to 0.53 ms).
     - startup at every corner; tests/post_startup.test
   * - R22
     - Lumped capacitances on the schematic cannot carry the coupling between V1's wire and the
       VPL plates or from OUT into the loop.
     - serious
     - The loop bench is a command bench on the extracted tile. It moves pixel 0's Q5 gate to a
       new node, inserts the injection sources there and simulates the schematic loop deck
       around it. The schematic run is kept as loop_schematic.
     - loop (scripts/loop_tile.tcl) at every corner
   * - R23
     - Exchanging a C1 unit with a Cd unit is electrically null, so it cannot serve as a planted
       fault.
     - minor
     - The planted circuit faults are real slips: the buffer's sink drawn with the follower's
       length (caught by buffer_current), and in the tile's layout the Via2 to Q1's VPL
       diffusion left out (caught by lvs). The fault that must move the model's figure comes
       with the model.
     - ``signoff run`` faults of signoff/ardlam.toml and signoff/ardlam_tile.toml
   * - R24
     - With CC the slow step is on opposite sides at the two extreme corners at the slow
       setting: at ss_cold the up step takes 0.68 ms against 13 us down, at ff_hot the down step
       0.29 ms against 13 us up. CC only helps while V1 sits on the low rail, so no CC size fixes
       both.
     - serious
     - Held and listed. CC is kept, because it meets the row at tt and at the middle and fast
       settings of ss_cold. The slow setting at ss_cold and ff_hot and ff_hot's middle setting
       stay unmet after three recorded attempts.
     - adapt at every corner and setting
   * - R25
     - An 8 uA slow setting loses the adapted state at ss, 70 C, 1.32 V even at nominal Q1
       (V1 38.7 mV below VPL), and 10:1 tuning at ff_hot needs 7.7 uA or more.
     - serious
     - The slow setting is 7.5 uA and the fast one 0.1 uA, which give 10.3 at ff_hot. The
       1.32 V ss crossings lose the adapted state at 100 pA and the slow setting and are listed
       as open. The locked corners hold.
     - ``make window``; ``make crossings``; tuning at ff_hot
   * - R26
     - The wide Q3 makes Q1 about three times stronger at the fast setting, which cancels the
       larger C1 there. At ff, 70 C, 1.08 V and 10 nA the step up at the fast setting falls to
       26.5 mV, and below 25 mV for Q1 about 0.5 sigma strong.
     - serious
     - Open. The step bench at that crossing gives 25.9 mV at nominal Q1 with the 0.1 uA fast
       setting (extracted tile). The mismatch row is judged at ss_cold only, where the yield is
       0.98 at 0 C. A slower fast setting would lose the tuning row at ff_hot.
     - step at the ff, 70 C, 1.08 V crossing (``signoff sim char/crossings.toml step --corner
       ff_hot_low``)
   * - R27
     - Each of the divider's 25 kit units carries a 55 mOhm plate resistor on VPL, which leaves
       about 0.1 pA of unresolved current on VPL, more than Q1 carries at the slow setting and
       100 pA. At ss, 0 C, 1.32 V the operating point reads V1 36.6 mV above VPL, but -30 mV
       after 5 s of transient, and the same capacitance as two instances reads +0.4 to +0.7 mV.
     - serious
     - Open. The adapted verdict at the slow setting and 100 pA is not resolved by the
       simulator there, which bears on the crossings above and on the mismatch samples. An
       abstol of 1e-15 A did not move the crossing's operating point. Merging the units in the
       simulated netlists is the candidate, but the extracted tile keeps every unit.
     - hipass at the ss, 0 C, 1.32 V crossing
   * - R28
     - At tt the symmetry figure is set by the 10 us input edge: the middle setting's ratio
       moves from 1.16 to 1.55 between 1 us and 50 us edges.
     - minor
     - Noted. The bench keeps the 10 us edges that every bench uses.
     - adapt at tt
   * - R29
     - The wide pair carries 12.0 nA a pixel into VM at the fast setting, ff_hot and 10 nA
       (4.6 nA before), against the plan's 2 nA, which lifts VM by about 1.5 mV in the tile and
       would lift it by about 0.1 V in a 16-by-16 array on one generator.
     - minor
     - Noted for the array. The generator of a larger array must sink the pair currents of
       every pixel at a low impedance.
     - supply at tt; hipass operating points at ff_hot

   * - R30
     - VPL breaks the kit's antenna rule in every pixel: Ant.b_TopMetal1 and Ant.b_TopMetal2 on
       Q5's 4 um^2 gate, with about 1200 um^2 of metal on VPL (ratio 300 against 200). VPL's only
       diffusion is under the 0.16 um^2 the deck takes as protection, and signoff runs no antenna
       rules on a drawn analog block.
     - serious
     - Fixed. Q5 is 2.25u/3u (6.75 um^2, ratio about 178), whose gate-source drop matches the
       old 2u/2u within 1 mV at every corner, so no diode adds leakage to VPL and the operating
       points stay. ``make antenna`` runs the kit's deck on every drawn block in CI and fails on
       any violation, a missing report or a deck that did not run, with a pending row whose
       reason starts with 'tool:'. Loop and hipass at tt after the redraw: 92.2 degrees, and
       75.6, 712 and 992 Hz at 1 nA.
     - ``make antenna`` (0 violations); tests/antenna.test; loop and hipass at every corner
   * - R31
     - The adapt bench's 20 us print step let the solver take 3.5 to 6 us steps through a
       recovery of about 10 us, so the 63 % point fell between two or three samples and V1 at
       40 us was 42 mV off (ff_hot's middle setting read 1.97 against 2.36 resolved).
     - serious
     - Fixed. A PULSE on a node of its own puts breakpoints 0.2 us apart for 2 ms after each
       step, and post_adapt fails when samples there lie further apart or the record ends
       early. measure::adapt_tau fails with fewer than ten samples between the extreme and the
       63 % point. The tuning bench holds 2 us after its step for the same rule.
     - adapt and tuning at every corner; tests/measure.test (a coarse exponential fails)
   * - R32
     - The symmetry row is out of reach in this topology: a decade needs 0.9 to 1.1 V of V1
       swing with 0.34 V of room to the rail at ss_cold and 0.39 V to ground at ff_hot, so the
       slow setting's records end in Q1's small-signal tail.
     - serious
     - Held, printed as unmet (51.1 at ss_cold and 21.0 at ff_hot, slow setting; 2.36 and
       2.16 at ff_hot's middle and fast settings). The lock lists the three attempts and the
       analysis. The adapt bench prints the blind time, the tail's time constant and the
       overshoot for each direction, corner and setting, and the datasheet tables them. The
       blind time at the slow setting is 6.7 to 11.6 ms at tt and ss_cold, against the 5 ms
       target.
     - adapt at every corner and setting (``signoff run``)
   * - R33
     - A decade step seemed to overshoot by 53 mV after the step up at tt and the middle
       setting, more than a contrast response.
     - serious
     - Measured. With the resolved step that undershoot is 16.0 mV, so most of it was the
       coarse record. The real overshoots are 46 and 60 mV at ff_hot after the step up at the
       middle and fast settings and 31 mV at tt's fast setting, against the target of half the
       contrast response (about 20 mV at OUT). They are printed as overshoot_mv and stay a
       datasheet figure with the target missed; the VM driver and CC are the levers.
     - adapt (overshoot_EDGE_SETTING_mv) at every corner
   * - R34
     - post_hipass read 404.5 Hz from a 1 nA record cut at 794 Hz (true 730.5 Hz), and
       post_startup read 0.0316 ms from a record cut at 56 us.
     - serious
     - Fixed. AC records must fall 3 dB under the plateau on both sides of it
       (measure::band_coverage, also on the model bench's AC of the pixel), loop sweeps must
       start at or below 10 Hz and end a decade above the crossover, and every transient must
       reach its deck's stop time. Both cut records are kept and now fail.
     - tests/post.test, tests/post_startup.test (tests/cases/records), tests/post_loop.test
   * - R35
     - The model peaked at 1.026 V against the transistors' 0.884 V after a decade step up at
       tt and the middle setting, rang to its clamp and settled in 561 us against 45 us.
     - serious
     - Fixed. The model writes PD, V1, VPL and VB as charge balances with each device's law
       (Q1's over +-0.6 V, VB a state with CC) and steps them by BDF2. The model bench runs the
       decade steps on the extracted tile and the model and prints the errors: worst peak
       error 2.03 % and settle ratio 1.21, judged by the project rows model_step_peak and
       model_step_settle at tt. model_highpass improves to 2.26 %.
     - model at tt (``signoff run``); tests/model.test (step-model-1, step-model-2)
   * - R38
     - abstol is ngspice's 1 pA, as large as Q1's current at the slow setting and 100 pA, and
       no run showed the slow-setting figures independent of it.
     - serious
     - Shown. hipass and adapt at tt and ss_cold with abstol and chgtol ten times tighter
       (1e-13 A, 1e-15 C) give the same figures within 0.1 % (design notes, simulator
       tolerances), so the configuration keeps ngspice's defaults with gmin at 1e-15 S.
     - ``make tolerance``
   * - R39
     - The model advanced by DT on each clock edge whatever the clock, clamped a photocurrent
       of zero or less without a word, and had its ss_cold and ff_hot parameters only under
       build/.
     - minor
     - Fixed. Time comes from $realtime, a photocurrent outside 10 pA to 100 nA is reported
       once and held at the edge, and ``make model-params`` commits a parameter file a corner,
       each marked as generated by scripts/model_bench.tcl. The vm port is still the VM
       voltage, which the VM driver changes to the setting current.
     - tests/model.test (clock-1, clock-2, range-1 to range-3, corners-1 to corners-3)
   * - R40
     - Doubling the rule script's 1 um parallel-run threshold of the 0.22 and 0.24 um tiers left
       every spacing test passing.
     - minor
     - Fixed. Cases with a 1.5 um run on Metal1 and Metal2 fail under a 2 um threshold.
     - tests/tile_rules.test (space-run-mid, space-run-mid-metal2)
   * - R41
     - The pixel is 54.4 um square and 18 % empty, because the band above the capacitor array
       for CC sets the pitch.
     - minor
     - Open for the array layout, whose target is 45 um or less.
     - the array layout
   * - R36
     - Each pair returns 1 to 13 nA into VM, 3.3 uA for 256 pixels, which would move VM by
       about 60 mV through the bench generator's 19.6 kOhm and retune the whole array.
     - serious
     - ardlam_vmdrv holds VM with a local regulator under a replica servo. On its schematic VM
       moves at most 0.27 mV under 0 to 5 uA at every corner and setting. The pixel benches still
       take VM from the bench generator (design notes, VM driver).
     - vmdrv_load
   * - R37
     - At ss and 1.32 V the slow setting stops adapting at 100 pA, and at ff, 70 C and 1.08 V the
       fast setting's step at 10 nA is 26.2 mV.
     - serious
     - Open. The servo that follows Q1's strength is built, but the pixel is not on it yet, so
       both crossings stay listed.
     - ``make crossings``
   * - R42
     - A decade brightening of the whole array puts 2 to 16 uA on VM for 5 to 230 us, at most
       about 0.3 nC.
     - serious
     - The regulator holds VM within 4.66 mV of its value through a whole-array step of a
       256-pixel stand-in of kit devices (array peak 2.8 to 13.4 uA) at every corner and setting,
       with 600 fF of decoupling on VM.
     - vmdrv_step
   * - R43
     - A reference photocurrent mirrored from IM would shrink a 15:1 span of IM to under 3:1 of
       tuning.
     - serious
     - The replica front end takes its own 1 nA bench current on IPHREF, and only the target
       scales with IM.
     - vmdrv_step (corners at 1 nA per setting, design notes)
   * - R44
     - One replica Q1 would move the whole array by its own mismatch (1.7 times for one sigma).
     - serious
     - 32 replica Q1s, each its own instance with its well on VDD (1.10 times for one sigma).
       The step bench's mismatch run with the driver drawn too waits for the pixel benches to
       move onto the driver.
     - step (mismatch), not yet run with the driver
   * - R47
     - The limits named the symmetry row's attempts in prose, which signoff reads as record
       files, so the row was reported as an error.
     - serious
     - doc/attempts/adapt_symmetry_1.md to _3.md hold each attempt's change, run and figures,
       and the pending row names them.
     - ``signoff run signoff/ardlam.toml`` (adapt_symmetry)
   * - R48
     - After a decade step up at ff_hot OUT falls 39.9 mV (middle) and 51.8 mV (fast) below its
       final value, a false event.
     - serious
     - Measured. The adapt bench prints the overshoot at OUT, judged by the project row
       out_overshoot (at most 12.5 mV); it is missed at tt and ff_hot and listed. CC's size and
       the servoed VM are the levers.
     - adapt
   * - R53
     - The gain of about 10 holds only for fast edges.
     - minor
     - Shown. The datasheet gives the contrast response at OUT against edge times of 10 us to
       10 ms at the three settings (tt, extracted tile).
     - ``make edge-plot``
   * - R55
     - The fast setting puts VM at about 2 mV, and a weak Q1 would need VM below ground, so a
       servo built on the pair would rail at its fast end.
     - serious
     - Open after three recorded attempts at re-biasing the pair (design notes, room for the
       servo). An lv Q3 gives VM of 0.103 to 0.407 V but drops the midband gain at ff_hot to
       7.48, because a flat corner at 1 nA leaves the slow setting under the leakage floor at
       70 C. The servo's target needs a designed tilt with temperature.
     - ``make window``, hipass at ff_hot
   * - R52
     - The documents said that gmin lets the operating points converge directly, while the
       transient fallback ran in 59 and 44 of 100 step samples at ss_cold (0 C and 70 C) and in
       nominal runs at ss_cold, and several figures were stale.
     - minor
     - Fixed. The design notes and the configuration's comment say where the fallback runs (the
       same counts in the last whole run) and that the adapted check before every stimulus
       guards the figures. The VM settings and contrast figures come from the current runs.
     - ``bash .ci/run`` (signoff's notes, the runs' logs)
   * - R56
     - The delivered model sets predated the driver, so at tt the model's corner at 1 nA was 94 to
       97 % off the extracted tile.
     - serious
     - Fixed. The sets and defaults were written again, and the project row
       model_shipped_highpass judges the delivered set.
     - model at tt
   * - R57
     - The datasheet's main figures predated the driver, and the crossing at ff, 70 C, 1.08 V
       fails at nominal devices.
     - minor
     - Fixed in the documents. The crossing is written as failing and stays listed.
     - ``bash .ci/run``, step at ff_hot_low

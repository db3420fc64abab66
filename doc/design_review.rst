Design review
=============

The plan was reviewed by reading before any design work, and the findings below were taken into the
architecture. A second reading of the corrected plan added S1 and S2. Each finding keeps its failing
case, its severity, the fix and the run that shows it fixed. Runs are ``signoff sim
signoff/ardlam.toml BENCH --corner CORNER`` unless a make target is named, and ``signoff run
signoff/ardlam.toml`` runs every one of them at tt, ss_cold and ff_hot. Figures quoted in the
table are from that run on the schematic, except the leakage figures, which ``make leakage``
printed (schematic, ff_hot).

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

.. ----------------------------------------------------------------------------
.. design_review.rst    Findings against the hilq plan and their cover
.. ----------------------------------------------------------------------------

==================
hilq Design Review
==================

1. Findings
===========

The plan was read for faults before design work began, and the findings below
were fixed in it. Each row gives the failing case, its severity, the fix and the
test or run that covers it. Rows 4 and 8 belong to work after the first
transistor circuit and say so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At tt with 3 pF the summing node sits I/gm below vref, so a 24/23 tap
       lies 6.4 % above the settled step and the search lands at 6 % overshoot,
       up to 11 % at ss_cold with the one-sided terms.
     - high
     - gm·Rf near 95 and a replica of 47.5 units against Rf of 46, putting the
       tap 4.3 % above the settled step at tt.
     - The whole bench prints, for every trial, vth less the settled vo as a
       share of the step (trialN_margin_pct, margin_min_pct, margin_max_pct),
       which must lie within 4.3 ± 0.5 %. Open: the sign-off run of 2026-12-23
       gives 5.36 % at tt, 4.00 % at ss_cold, 5.00 to 5.03 % at ss_hot and
       5.54 % at ff_cold, because gm·Rf is about 64 rather than 95 and the
       copy-to-sink ratio moves from 0.997 to 1.008 over the corners. The case
       stands on the pending list.
   * - 2
     - At ss_cold the input pair at gm/Id of 10 left its tail 0 to 0.15 V, so the
       tail left saturation and gm fell to 1.2 to 2.1 mS.
     - high
     - Pair n-well tied to the pair's source, pair near weak inversion, wide lvt
       tail working at Vsd of at least 0.12 V.
     - The whole bench prints the tail's Vsd (tail_vsd) and the pair's
       transconductance seen from the summing node (pair_gm_ms) at every
       corner. The core alone at ss_cold, run while it was designed, gave a
       tail Vsd of 0.34 V and a pair gm of 4.48 mS.
   * - 3
     - Transmission gates at vo stopped conducting for vo between 0.9 and 1.1 V at
       ss_cold, so the loop seen in a step differed from the one seen in .ac.
     - high
     - Gates on the summing-node side at 0.80 V with an lvt NMOS half, bottom
       plates on vo, R·C of each group at most 50 ps.
     - Feedback admittance of the array at code 31 at ss_cold with vo held at
       0.8 V and at 1.3 V, run on the core alone while it was designed (the
       deck is not kept in the project): 429.8 fF at 1 MHz and 429.5 fF at
       200 MHz at both levels, 1 % under the 434 fF drawn. The worst group's
       R·C was 40 ps at vin = 0.85 V.
   * - 4
     - At ss, −40 C, 1.71 V with the resistor low, Rf times a buffer gain of 0.90
       gives 83.85 dBOhm.
     - high
     - Buffer gain of at least 0.95 at every corner and crossing,
       (Rf − 1/gm)·Abuf centred at 20.4 kOhm.
     - Belongs to the crossing runs that close the corners, after the first
       transistor circuit. The buffer gain is printed by the whole bench
       (buffer_gain) at every corner now.
   * - 5
     - The Q rule in its opamp form gave 175 fF at tt with 3 pF where the loop
       needs 228 fF.
     - medium
     - Transconductor form of the sizing script, iterated on Cf.
     - Sizing test transconductor_case: 227.5 fF within 1 %.
   * - 6
     - At ff_cold with 1 pF at code 0 the output crossed the tap before the
       latch reset was released.
     - medium
     - Latch reset released half a cycle after inj rises.
     - The whole bench prints vo − vth at each latch release (trialN_release_mv,
       release_max_mv), which must stay below −50 mV at every corner. The
       sign-off run of 2026-12-23 gives −272 mV at worst (ff_cold, 3 pF).
   * - 7
     - The CI time budget left out the planted faults.
     - medium
     - One whole run of at most 2.5 CPU-minutes, circuit faults aimed at the
       loop and offset benches.
     - The whole bench prints its CPU time (cpu_s); .ci/run prints its wall
       time.
   * - 8
     - A core layout with a DRC error or an open Cf unit would pass while its
       extracted netlist is simulated.
     - medium
     - The drawn core gets a configuration of kind analog with DRC, LVS,
       extraction and the stability row.
     - Belongs to the layout work. Listed as pending until the core is drawn.
   * - 9
     - At ss_hot the pair's noise with its load and sinks reached 1.8 to
       1.95 pA/rtHz.
     - medium
     - Pair gm raised by fix 2 and the budget redone with the reference's
       100 Ohm.
     - The noise row of the whole bench at every corner, with the input-referred
       contributions of the pair, the sinks, the load and Rf printed at each
       (noise_pair_pa, noise_sinks_pa, noise_load_pa, noise_rf_pa). At ss_hot
       with 3 pF the sinks give 1.48 of the 2.21 pA/rtHz.

2. Cases from a second reading of the plan
==========================================

Three further cases were raised by reading the plan and the specification. Each
was checked against the circuit where a short run could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - The rows that bind the extracted core (transimpedance, bandwidth,
       noise, overshoot) run on the schematic core, so wiring that the layout
       adds across Rf, at the folding node and on the summing node is never
       calibrated out in any run.
     - high
     - Once the core is drawn, the whole bench takes the core's netlist
       extracted from the current layout, fails when it is missing, and prints
       its source with each figure.
     - Not built yet: the core layout is pending, and the case stands on the
       pending list.
   * - 11
     - About 1 uA of steady photocurrent during calibration lifts vo by
       21 mV, more than the 18 mV between the tap and the settled step at tt,
       so every trial crosses and the search ends at 31 while done still rises.
     - high
     - The datasheet states that calibration needs a dark photodiode, with at
       most 0.2 uA of photocurrent (1 % of the step, the slack of the threshold
       budget at its worst corner).
     - A whole-circuit run at tt with 3 pF and 1 uA during calibration showed
       it: the margin fell from 5.4 % to 0.4 % of the step and the code rose
       from 5 to 10 (47 to 31 MHz). The limit is in the README. The model case
       at that limit, which checks the calibrated bandwidth, is pending with the
       model.
   * - 12
     - The code is chosen once after reset, but the part then runs anywhere
       from −40 to 85 C; a slow part calibrated cold runs with Q near 0.76 when
       hot.
     - medium
     - The drift bench calibrates at the corner and runs the step, .ac and
       .noise with the code held at the other end of the temperature range.
     - Rows drift_overshoot and drift_bw of the project's configuration, at
       every corner and both photodiodes.

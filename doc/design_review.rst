.. ----------------------------------------------------------------------------
.. design_review.rst   review findings and the runs that cover them
.. ----------------------------------------------------------------------------

========================
CINDER-BUCK review table
========================

1 Findings
==========

The plan was reviewed before any circuit existed, by reading and hand calculation, and a second
reading of the plan added finding 10. Finding 11 was met in the comparator's own bench. Every
finding has its fix in the circuit or in a measurement, and a bench or test that shows it. The
last column gives the result of that bench in the CI run of commit 435d1bf on 2026-12-23, on the
core extracted from its drawn layout (typical corner unless stated), except where it names another
run. The comparator's preamplifier loads changed after that run (corner crossings, section 3.2).
The CI run of commit 3a859b6, on the new loads, met every row of those benches again, and its
figures are in the README and the datasheet. This column was not rewritten with them. A finding whose covering part is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 22 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - 1
     - The injected ramp cannot span the window when Cc (3 pF) and a 60 kohm divider form a
       180 ns high-pass. At the fast corner the reach falls to 65 mV against a 60 mV window,
       and the converter slows to 1.3 MHz or stalls.
     - High
     - Divider legs of 600 kohm and Cc of 8 pF give tau_c = 2.4 us typical and at least
       1.1 us fast, so the reach stays above three windows.
     - reg and eff at three corners (fsw_mhz, fb_ramp_mv), comparator bench (window_mv)
     - Held. fsw_mhz 1.74 to 2.82 and fb_ramp_mv 46.6 to 51.5 over the loads at three
       corners. The comparator window is 32.2 to 41.1 mV.
   * - 2
     - The non-overlap latch fed GN itself to the GP side, so both switches conducted
       (about 2 A), and sensing at VDDP/2 gave only 1.0 to 1.3 ns of dead time.
     - High
     - GP = NAND(CMP, NOT GN) and GN = NAND(NOT CMP, GP) on the sensed switch gates, with
       skewed sense inverters (1.0 V and VDDP - 1.0 V) and about 2 ns of delay in each path.
     - nonoverlap bench (nonoverlap_dead_rise, nonoverlap_dead_fall, nonoverlap_overlap),
       eff (dead_time_rise, dead_time_fall, overlap)
     - Held. Dead times 2.5 to 3.2 ns on both edges at three corners, with no overlap, in both
       benches.
   * - 3
     - EN rising into a pre-charged output restarts soft-start from 0 V, CMP is low, and MN
       pulls the output down with -0.8 to -1.0 A in the inductor.
     - High
     - A low-side enable latch holds MN off after every release until the first high-side
       pulse. il_peak_ma is the largest absolute inductor current.
     - startup bench from VOUT = 1.2 V and 0.6 V (restart_precharged,
       restart_precharged_droop)
     - Held. il_peak_ma at most 196.9 mA (fast, from 0.6 V). The droop from 1.2 V is 47.1 mV
       typical, 45.0 mV slow and 41.8 mV fast against 50 mV, after the hold of finding 12.
   * - 4
     - A supply dip or power cycle with EN held high leaves SS charged, and the loop restarts
       without soft-start (1.9 to 2.4 A, VOUT to 1.35 to 1.55 V).
     - High
     - SS is discharged while EN or BIASOK is low. BIASOK also falls when VDDA drops below
       about 1.9 V, because the beta multiplier alone keeps running at 1.2 V.
     - startup bench with a 10 us supply ramp and SS at 0.45 V (supply_ramp_restart,
       supply_ramp_overshoot), and with a dip to 1.2 V for 20 us at 50 mA (supply_dip,
       supply_dip_overshoot)
     - Held. Ramp case 173 to 187 mA and at most 0.74 V. Dip case at most 200.4 mA and
       1.201 V.
   * - 5
     - start_us defined as "within 10 % of final" passes a bias that never starts, and a loop
       bench that leaves SS at 0 V regulates to nothing.
     - Medium
     - start_us is printed only when the current at 40 us is 0.5 to 2 times the designed
       5 uA and BIASOK is high. Loop benches preset SS and print SS - REF.
     - bias bench (bias_startup), loop_preset rows. The planted fault of a start-up leg
       that never fires is not built yet.
     - Held. start_us 0.23 to 1.71 us, printed only with the current and BIASOK in range.
       SS - REF at least 1.96 V. The planted dead start-up leg fails bias_startup.
   * - 6
     - During the dead time SW swings to VDDP + 0.8 V, and minimum-length devices are not
       rated for 3.3 V between gate and source.
     - Medium
     - L of at least 0.6 um (NMOS) and 0.5 um (PMOS) wherever a gate sees the supply. The
       eff bench prints the SW extremes and each switch's largest gate-source voltage.
     - eff (switch_node_stress, sw_min_v, vgs_mp_max_v, vgs_mn_max_v)
     - Held. SW at most 4.25 V (fast). Each switch's gate-source voltage reaches the supply,
       3.63 V at fast, which the datasheet must state.
   * - 7
     - A 5 mm MP was estimated to leak 2.9 to 7 uA at ff, 125 C and 3.6 V, with 1 to 3 uA
       more from the last driver stages, against the 5 uA limit.
     - High
     - MP's off-current per um is measured on one device for L = 0.5 to 1.0 um before MP is
       sized.
     - leakage bench, shutdown bench (shutdown_current)
     - Held. 96 pA/um at L = 0.5 um, so the 6 mm MP leaks 0.58 uA. ivdd_ua is 0.65 uA at fast.
   * - 8
     - The DC-error budget took 0.3 % for the divider ratio and too little for the
       comparator, and reached 2.15 % against its 2 % share.
     - Medium
     - Divider legs of 600 kohm at w = 2 um, an input pair of at least 80 um2 a side and
       loads of at least 100 um2.
     - dc_error_mismatch (10 seeds at typical). The model's DC budget is not built yet.
     - Held on the extracted core. Worst of ten seeds 1.14 % against 3 %. The comparator's
       offset exceeds its share (finding 11).
   * - 9
     - The bias current falls to 0.58 of typical at the slow corner, so SS at 3.3 mV/us
       reaches REF only at about 340 us and the output settles close to 400 us.
     - Medium
     - SS at about 4.5 mV/us typical.
     - bias bench (ss_rate_mv_us). The model's settle_us is not built yet.
     - Bias side held. ss_rate_mv_us 4.41 typical, 3.12 slow, 6.97 fast. The model is not
       built.
   * - 10
     - The dead-time figure was the smallest over the window, so a cycle with 12 ns passed
       the 10 ns limit unseen.
     - Medium
     - For each edge the figure is the largest dead time where that exceeds 10 ns, and
       otherwise the smallest, so the locked row holds both bounds on every cycle.
     - tests/test_measure.py (a long dead time in one cycle, in either position),
       dead_time_rise and dead_time_fall
     - Fixed. The unit tests pass. No dead time over 10 ns was seen (at most 3.2 ns).
   * - 11
     - Found in the comparator's own bench, after the plan: with the cross-coupled load on the
       input pair, the comparator needed 208 ns past its threshold at 0.05 V/us, and the loop
       ran at 1.1 MHz with 70 % efficiency at 30 mA.
     - High
     - The input pair became a preamplifier of gain 2.4 into rppd loads held near 0.3 V (so
       that it works with SS or FB at 0 V), and the hysteresis moved to a small latch stage
       whose cross-coupled pair has its own tail. This changes the architecture of the
       comparator, and costs offset (about 1.3 % at VOUT, three sigma, against the 0.45 %
       share). The plan's second review read the changed comparator (section 2), and the
       latch stage was doubled once the core was drawn (design failures, section 1.2).
     - comparator bench (comparator_delay, comparator_window), eff at three corners,
       dc_error_mismatch
     - Held since the latch row was redrawn (finding 22): delay 16.43 ns typical, 14.20 ns
       slow, 19.53 ns fast; efficiency 81.0 to 84.6 % at 30 mA (CI run of commit 623f9e9).

2 Review of the changed design
==============================

After the first circuit the comparator became a preamplifier with a latch stage (finding 11),
BIASOK gained a supply monitor, and the plan added the soft-start hold at FB, the drawn core and
new cases. The plan's second review read the specification, the revised plan and the changed
blocks' netlists by hand calculation, without simulation, and reported findings 12 to 16. Each is
entered below with its fix, the run that covers it and the result. Results are from the CI run
named in section 1 unless the cell names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 22 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - 12
     - A hold at FB alone can leave SS above REF after a brown-out: the parking device's
       junction holds SS near 1.8 V and a switch to FB gated from 1.2 V has too little drive,
       so the loop restarts on REF with FB 105 mV low (0.40 A typical, 0.47 A slow). A 10 us
       EN-low pulse at 50 mA fails the same way.
     - High
     - SS is discharged to AGND at the start of every hold and while the supply monitor reports
       VDDA low, and only then follows FB, with VDDA healthy (cb_softstart). A 35 fF capacitor
       takes back half of the comparator's wake-up step on SS. EN is read by a skewed receiver
       in the bias and the comparator, so a supply dip with EN lagging cannot half-disable
       them (design failures, section 2).
     - supply_dip, supply_dip_overshoot, supply_dip_hold, supply_dip_restart (50 mA, three
       corners); supply_dip_light and its hold, overshoot and restart rows (10 mA, slow);
       enable_pulse_restart, enable_pulse_overshoot (10 us EN low at 50 mA, fast)
     - Held. 50 mA dip: 181.6 to 200.4 mA, VOUT at most 1.201 V, SS 465 to 494 mV below FB
       as the supply returns, first pulse 46.6 to 82.4 us into the 100 us window. 10 mA dip at
       slow: 174.4 mA, 1.203 V, SS 577 mV below FB, first pulse at 149.9 us of 165 us. EN
       low for 10 us at 50 mA, fast: 179.1 mA, at most 1.200 V.
   * - 13
     - The core row as first written, both trip points within 1.2 V +- 3 %, cannot pass:
       it needs the window plus twice the offset within 36 mV, and the window is allowed 50 mV.
     - Medium
     - The core row holds the midpoint of the two trip points within 1.2 V +- 1.5 % and the
       window between them at 50 to 100 mV at VOUT.
     - core bench (core_midpoint, core_window) in signoff/cb_core.toml at three corners, on the
       extracted core
     - Held. Midpoint 1.200 V at three corners, window 79.2 mV typical, 77.1 mV slow,
       62.4 mV fast. At the crossing of fast process with wcs passives the window is 47.6 mV
       (corner crossings; listed in signoff/pending).
   * - 14
     - The pre-charged restart droop has a floor near its 50 mV limit (about the window at FB
       plus twice the SS and REF residue), and the bench released after 2 us of hold, before
       SS had settled on FB, which adds 50 to 100 mV.
     - Medium
     - The startup bench releases from a settled hold, with SS preset to its held value at FB.
       The hold leaves the comparator at its threshold, never above FB after a brown-out.
     - restart_precharged, restart_precharged_droop from 1.2 V and 0.6 V at three corners
     - Held. Droop from 1.2 V 47.1 mV typical, 45.0 mV slow, 41.8 mV fast; from 0.6 V at
       most 6.8 mV. il_peak_ma at most 196.9 mA.
   * - 15
     - CI runs past its 30-minute aim, about 290 CPU-min before extraction slows the loop.
     - Low
     - The dips start 1 us after their preset and their windows close 10 us after the slow
       corner's first pulse; the new cases run at the corner that binds them, with the reason
       in signoff/cinder_buck.toml; the soft-start fault waits for the model's short bench; no
       row lost a corner.
     - the CI time, written in each closing note
     - Not met then (68.7 minutes on 8 cores). The CI run of commit 623f9e9 took 33.8 minutes
       on eight cores and 207.4 CPU-minutes (finding 21).
   * - 16
     - A swapped unit in the common centroid passes LVS, since every terminal keeps its net,
       and no bench sees a gradient.
     - Medium
     - The planted layout fault is a wiring slip, one FB input unit's drain on the pre_ref
       track, which fails LVS. The centroid order is held by a test of the script's row table.
     - fault fb_drain_on_pre_ref in signoff/cb_core.toml; tests/test_layout.py (the centroid of
       the A units equals that of the B units, and a swapped table fails)
     - Held. The fault fails lvs. The test passes on the drawn table and fails on the swapped
       one.

3 Review of the drawn core's landing
====================================

A review of the landing that added the model and the datasheet (commit 699f297) read its
documents, plots and benches and found the cases below. They are numbered on from the plan's own
findings, after the four that the pulse-skipping plan holds (17 to 20). Finding 27 came from a
later reading of the datasheet against the circuits.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 22 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - 21
     - CI took 68.8 minutes on eight cores and 456 CPU-minutes, so on a machine of two cores it
       would pass CI's limit of 120 minutes.
     - High
     - The loop decks run in two passes from a preset at the level that FB sets (4 us settle,
       5.5 us window), the core is simulated as a merged extraction and the model's loop runs
       8 us. No row lost a corner, a sample or a case.
     - the CPU-time table that make check prints (tools/cpu_time.py), doc/ci_cost.rst
     - Held. The CI run of commit 623f9e9 took 33.8 minutes on eight cores and 207.4
       CPU-minutes: 29 loop runs 70.5 (the 20 mismatch samples 45.6), 17 startup runs 101.8,
       the model and its fault 17.1, the comparator 10.7, the rest 7.3 (doc/ci_cost.rst). One of
       its startup runs stopped on its timestep (signoff/pending).
   * - 22
     - comparator_delay missed 20 ns at fast on the drawn core (21.05 ns).
     - Medium
     - The latch stage and its output conversion in one compact row beside the preamplifier's
       outputs (design failures, section 1.2, attempt 4), with a gate capacitor of about 14 fF on
       each latch node against timestep stops. The bench's largest step is 0.5 ns,
       because 2 ns read the delay up to 0.8 ns short.
     - comparator bench at three corners (comparator_delay, comparator_window)
     - Held. 16.43 ns typical, 14.20 ns slow, 19.53 ns fast with the latch nodes' gate
       capacitors (design failures, section 2); window 29.7 to 37.6 mV.
   * - 23
     - The footers of efficiency.png and losses.png gave the folder of the CI clone that made
       them, and the datasheet's generated tables printed five significant digits.
     - Low
     - A footer names the run by its commit, its configuration and its corners, and is refused
       if it holds a path. The tables round each kind of figure by one rule (three significant
       digits, 1 mV for a level, 0.1 point for an efficiency, 0.01 point for an error).
     - tests/test_curves.py, tests/test_datasheet_tables.py
     - Fixed. The tests pass; the plots and tables are regenerated from the CI run that the
       README names.
   * - 24
     - benches/nonoverlap.sp left out the wire loads that cinder_buck puts on GP, GN, SW, CMP and
       BIASOK, so its dead times were not the loop's.
     - Low
     - The bench carries the macro's cparasitic loads (150, 120, 200, 30 and 40 fF).
     - nonoverlap bench (nonoverlap_dead_rise, nonoverlap_dead_fall, nonoverlap_overlap)
     - Fixed. 2.68 and 2.71 ns at typical, no overlap (2.68 and 2.70 ns without the loads).
   * - 25
     - The soft-start comments disagreed with what was measured: SS was said to start 10 to
       16 mV above FB after a hold, and IBSS to be parked at VDDA.
     - Low
     - The comments give what the startup bench's waveforms show at three corners: SS starts
       about 8 mV below FB at typical and slow and up to 14 mV above it at fast, and after a
       start from EN low IBSS floats (0.24 V typical, 0 V slow, 3.5 V fast), so the ramp begins
       about 1.3 us (typical) and 2.5 us (slow) after the hold ends.
     - startup bench, pre-charged release from 1.2 V and start from 0 V at 10 mA, three corners
       (waveforms saved by a copy of the deck, not kept); bias and startup rows in CI
     - Fixed in the comments. No circuit change.
   * - 26
     - make crossings had not been run whole after the comparator's loads changed.
     - Low
     - make crossings was run on the final circuits, and doc/crossings.rst gives every figure.
     - make crossings
     - See doc/crossings.rst.
   * - 27
     - EN driven to 1.2 V leaves the converter off, against the datasheet's 0.9 V trip.
     - Medium
     - The pin table asks for EN at VDDA and says why.
     - Datasheet, section 2
     - Fixed in the datasheet. No circuit change.

.. ----------------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=====================================
CINDER-BUCK design failures and fixes
=====================================

1 Blocks
========

Each failure below was met in a simulation of the block's own testbench at the typical corner,
unless the entry names another corner. The fix is in the netlist as it stands now.

1.1 Bias and soft-start
-----------------------

The following failures were met on cb_bias and cb_softstart.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - SS stayed at 0 V after EN rose.
     - The IBSS port had no path to the soft-start capacitor.
     - A PMOS pass device, gated by the release logic, connects IBSS to SS and parks IBSS at
       VDDA while SS is held.
   * - BIASOK stayed high through a supply dip to 1.2 V, so SS kept ramping.
     - The beta multiplier still runs at 1.2 V, at 83 % of its current, so the current
       detector alone saw nothing wrong.
     - BIASOK is also gated by a supply monitor, a VDDA/3 PMOS divider against a copy of the
       bias current. It trips at 1.87 V typical (2.11 V slow, 1.53 V fast).
   * - The supply monitor drew 2.7 uA.
     - The wells of its stacked PMOS diodes were tied to their drains, which forward-biased
       the source junctions.
     - Each well is tied to its own source.
   * - SS was left up to 29 mV above FB at the end of a hold, more than half a window at the
       fast corner.
     - When the comparator wakes, its tail steps the SS input by +18 mV (slow) to +29 mV
       (fast) through the SS devices' capacitance. FB loses the same step through the
       divider, but SS keeps it.
     - 35 fF from the hold node to SS takes back about half of the step, so SS starts 10 mV
       (typical), 9.5 mV (slow) and 16 mV (fast) above FB. Opening the follow switch at EN
       rising did not help (the step does not come through the switch), and 70 fF cancelled
       the step but raised the pre-charged droop from 45.7 to 47.6 mV typical.

1.2 Divider and comparator
--------------------------

The following failures were met on cb_divider and cb_comparator.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Window of 78 mV with a cross-to-diode ratio of 1.8.
     - With the pair in moderate inversion, the fold happens only after the cross device
       leaves triode, which widens the window well beyond the weak-inversion estimate.
     - A ratio of 1.32 gives 40.7 mV.
   * - Lopsided window (22 mV, centred 11 mV below REF).
     - A strong second-stage NMOS on short loads tripped before the latch had folded.
     - The second-stage NMOS is sized to trip near the crossing of the two load nodes.
   * - The 1 V/us delay ramp stopped 18 mV past the trip point, so its delay was not
       measured at a constant slope.
     - The first bench's ramp was too short.
     - The delay ramps run from 100 mV below REF to 100 mV above.
   * - Delay of 208 ns at 0.05 V/us and 76 ns at 1 V/us, against 20 ns. In the loop the
       converter ran at 1.1 MHz with 70 % efficiency at 30 mA.
     - With the cross-coupled pair beside the diode loads of the input pair, the off-side load
       node sits near 50 mV (cross device in triode) and must be charged to the NMOS threshold
       by the small excess input current before regeneration starts. More tail current,
       smaller loads and other current splits gave at best 137 ns.
     - The input pair became a preamplifier of gain about 2, followed by a small PMOS latch
       stage whose cross-coupled NMOS pair runs from its own 16 uA tail. The delay fell to
       17 ns.
   * - Preamplifier into a small latch with the cross pair still beside its diodes gave
       21 to 35 ns.
     - The same dead band as above, on smaller nodes.
     - The cross pair got its own tail.
   * - A preamplifier gain of 3.4 (diodes 5u/10u) did not shorten the delay.
     - Its time constant rose to 6.3 ns.
     - A gain of about 2 was kept.
   * - With 1u/1u diodes and 5u/1u cross devices on their own tail the window was only 0.8 to
       2.4 mV.
     - The loop gain of the cross pair was below one.
     - Cross devices of 2u/0.5u against diodes of 1u/1u.
   * - The cross-pair tail sat in triode and the comparator never tripped.
     - Its mirror had too little headroom under the weak latch diodes.
     - A 2u/4u reference with a 6.4 times copy.
   * - Inductor peak of 630 mA about 31 us after EN in the startup bench (SS near 0.14 V).
     - The preamplifier's outputs sat at an NMOS diode voltage (0.8 V), so with SS or FB below
       about 0.15 V the input devices went into triode, the preamplifier's gain collapsed, and
       the window referred to FB grew to hundreds of mV. The first soft-start pulses ran far
       too long.
     - The diode loads became rppd resistors (two 7.8 kohm units a side) that return through
       one shared 7 kohm resistor, which holds the outputs near 0.3 V. The input devices stay
       saturated with FB or SS at 0 V, and the window with SS at 0.1 V is 41 mV. The
       inductor peak fell to 156 mA.
   * - Resistor loads of 30 kohm gave a window of 6.9 mV.
     - Too much preamplifier gain for the latch's window.
     - Lower load resistance and latch inputs of 4u/0.5u.
   * - Loads of 10.6 kohm straight to AGND gave a 0.6 mV window and 36 ns.
     - The outputs sat near 0.1 V, the latch inputs went into deep triode and the cross
       pair's loop gain fell below one.
     - The shared resistor that lifts the outputs to 0.3 V.
   * - More gain (two 14 kohm units a side, 4u/1u latch inputs) spread the window from 24 to
       59 mV over the corners.
     - The latch window and the preamplifier gain moved apart with temperature.
     - Not taken.

The faster comparator costs offset. Its random offset is about 2.6 mV (one sigma, 11 seeds) at
FB, or about 1.3 % (three sigma) at VOUT, against the 0.45 % share of the plan's DC-error budget,
because the latch stage's own offset is divided only by the preamplifier gain of 2.4. Four times
the latch area brought the delay back to 30 ns, so that was not taken. The specification's 3 %
limit is held by the mismatch run (dc_error_mismatch), not by the budget.

The drawn comparator met the following failures, each in the comparator's own bench on the
extracted netlist unless stated.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Window of 24.3 mV at the slow corner once the 2u cross devices were split into 1u units
       for their common centroid.
     - The narrow-width effect weakened the cross pair.
     - Cross units of 1.1u, and 2.2u after the latch stage was doubled.
   * - First drawing: delay 84 ns and window 28.4 mV.
     - The IBCMP column stood beside CMP (4.5 fF), so every CMP edge kicked every tail. The two
       latch tracks were adjacent (21 fF) and narrow rows had long tracks to their columns.
     - Supply columns between the analog and the logic columns, the latch stage in one row,
       and rows aligned to the right, next to their columns.
   * - Delay 36 ns extracted against 14 ns on the schematic at typical, so comparator_delay
       missed 20 ns.
     - Wiring on the latch, preamplifier-output and detect nodes adds about 14 ns, and the
       comparator's edge kicked FB, REF, SS and the tail by 0.4 to 0.8 mV through the input
       pair. The block bench drove FB through 10 kohm alone, which kept the kick.
     - Attempt 1, the latch stage doubled (60 uA latch tail, 32 uA cross tail, 2.2u cross
       units): 34.1 ns, window 41.0 mV. Attempt 2, layout alone (EN kept off IBCMP, the
       preamplifier outputs parted from FB, REF and SS): 34.0 ns. Attempt 3, both together:
       20.5 ns typical, 20.3 ns slow, 31.5 ns fast in the block bench, at a cost of about 48 uA.
       Attempt 3 is kept. The comparator bench now drives FB at the core's port through
       1 kohm, with Cc and the divider in place as in the loop, and gives 19.8 ns typical,
       17.0 ns slow and 24.8 ns fast on the extracted core. With the enable receiver of
       section 2 the same bench gives 20.01 ns typical, 17.65 ns slow and 24.81 ns fast
       (signoff run of the bias and comparator rows alone, on the circuits of commit 2a89b42,
       which added the receiver). The preamplifier loads of 22.6 kohm a side, which hold the
       window over the passives (corner crossings, section 3), also shortened it to 18.53 ns
       typical, 17.15 ns slow and 21.05 ns fast (comparator bench on the extracted core,
       uncommitted change on top of commit 918d873). Fast still misses, and comparator_delay
       stays pending with that figure.
       Attempt 4, the latch stage and its output conversion (detect, mirror, the NOR and the
       output inverter) redrawn as one compact row beside the preamplifier's outputs, whose
       tracks span only the devices they join, with the ABBA pairs and the centroid kept. The
       extracted capacitance fell as in the table below (signoff extract on the drawings before
       and after). The delay fell to 14.05 ns typical, 12.60 ns slow and 16.30 ns fast at a
       0.5 ns largest step (13.45, 12.02 and 15.51 ns at the bench's former 2 ns step, which read
       it up to 0.8 ns short). The latch nodes then needed gate capacitors of about 14 fF each
       against timestep stops in the converter (section 2), which brought the delay to 16.43 ns
       typical, 14.20 ns slow and 19.53 ns fast, with the window 33.5, 29.7 and 37.6 mV
       (comparator bench on the extracted core of commit 216cba3, signoff sim at each corner).
       comparator_delay is met at every corner, by 0.47 ns at fast, and has left the pending
       list. Removing all of the comparator's
       extracted wiring from the old drawing gave 9.2 ns at typical, so its wiring had added
       9.4 ns, not 14.

       .. list-table::
          :header-rows: 1
          :widths: 20 16 32 16 32

          * - Node
            - Before
            - Largest couplings before
            - After
            - Largest couplings after
          * - latch_fb
            - 25.7 fF
            - cross_tail 6.2, AGND 5.6, latch_ref 5.4 fF
            - 8.4 fF
            - AGND 3.2, latch_ref 2.1, latch_tail 1.5 fF
          * - latch_ref
            - 26.8 fF
            - cross_tail 6.4, AGND 6.1, latch_fb 5.4 fF
            - 10.0 fF
            - AGND 3.7, latch_fb 2.1, cross_tail 1.6 fF
          * - pre_fb
            - 77.0 fF
            - tail 25.8, AGND 15.9, VDDA 12.0 fF
            - 38.6 fF
            - tail 12.4, AGND 8.3, VDDA 6.4 fF
          * - pre_ref
            - 69.3 fF
            - AGND 19.8, tail 10.6, VDDA 9.1 fF
            - 40.7 fF
            - tail 12.4, AGND 7.5, VDDA 3.9 fF
          * - detect
            - 22.2 fF
            - AGND 10.0, VDDA 5.7, mirror 2.3 fF
            - 7.3 fF
            - AGND 2.4, nor_out 1.5, VDDA 1.3 fF
   * - The core's window at VOUT was 47.6 mV at the crossing of fast process with wcs
       passives, against 50 mV, and the window at FB spanned 25.5 to 48.0 mV over the
       crossings (make crossings on commit 2a89b42).
     - The rppd corner moves it, not the cap corner. The conducting latch input sat only 0.15
       to 0.19 V below the latch tail, in triode, so the latch window followed the preamplifier
       outputs' level. That level fell from 0.386 to 0.345 V at fast with wcs rppd, because the
       bias current falls about as R^-1.6 while the loads rise only as R.
     - Preamplifier load units of 11.3 kohm (22.6 kohm a side) raise the level and the gain
       together. The window at FB spans 29.8 to 37.8 mV over the corners and crossings, and
       the core window 55.4 to 73.6 mV (corner crossings, section 3).
   * - The schematic without its wire loads stopped on its timestep in 2 of 30 mismatch seeds
       at 44.8 us.
     - The latch nodes without wiring, as in section 2.
     - Not fixed on the schematic, because the schematic is no longer simulated in the loop.
       The extracted netlist, with 25.7 and 26.8 fF on the latch nodes, ran 41 seeds without a
       stop.

1.3 Non-overlap generator and power switches
--------------------------------------------

The following failures were met on cb_nonoverlap and cb_power.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The transient stopped on its timestep at the first falling SW edge.
     - The model gives every instance a fixed gate resistance (35 ohm NMOS, 15 ohm PMOS)
       whatever its finger count. On one 3 mm or 6 mm instance the inner gate lagged by about
       0.6 V, so MP still conducted while MN conducted in reverse.
     - Each switch is ten devices (m = 10 on the kit's device), which brings the gate
       resistance to 3.5 and 1.5 ohm.
   * - The open-loop bench started far from steady state, and the mean inductor current rang
       from 76 mA to 16 mA.
     - The inductor started at 0 A and the first CMP pulse was a whole one.
     - BIASOK rises during the first pulse and the duty is 1.22/vdd.
   * - The netlist did not read.
     - A subcircuit parameter named ln clashes with ngspice's logarithm.
     - The parameters are lengthn and lengthp.

2 Converter
===========

The following failures were met in the loop benches.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The inductor started at 0.96 A in a loop bench that should start in regulation.
     - The operating point treats the inductor as a short, and with VOUT preset to 1.2 V and
       one switch on, the switch drove the full current into it.
     - SW is preset to VOUT as well, so the operating point has no voltage across the
       inductor and its current starts at 0 A.
   * - Restarting into an output pre-charged to 1.2 V pulled it down to about 0.1 V, with
       -870 mA in the inductor at the slow corner (CI run of commit bfd8b17).
     - The comparator parked its detect node low while disabled, so it woke with CMP high
       before its bias was up. BIASOK rose about 30 ns after EN, while CMP was still high, and
       the short GP pulse that followed armed the low-side enable latch. CMP then went low with
       SS at 0 V, and MN discharged the output.
     - The comparator parks detect high while EN is low, so it wakes with CMP low. The
       inductor current then stays within a few nA until SS reaches FB.
   * - Loop transients stopped on "timestep too small" (5 mA typical at 22.5 us, 30 mA slow
       at 12.5 us, and within 1 to 16 us when the step limit was raised to 2 or 4 ns).
     - Every stop fell on a flip of the comparator's latch, with its two nodes loaded by 5 fF
       of estimated wiring. Most likely, near its fold the latch is close to singular, and so little
       capacitance leaves the matrix nearly singular too at the loop's steps. Looser
       tolerances, more Newton iterations, ideal capacitors in place of cap_cmim, or 0.5 nH
       of ESL on the board capacitors only moved the stop to another flip.
     - The latch nodes carry 20 fF each, the closer estimate for four drains and three gates
       with their wiring. With it the 4 ns stress runs at typical and slow ran to their end.
       The benches also keep gear, reltol 1e-4, abstol 1 nA, vntol 10 uV and 1 Tohm from
       every node to ground. The comparator's delay grew from about 17 ns to 21 to 26 ns.
       The startup bench still stopped once at 31 us with a 2 ns step limit, so it now runs
       with 1 ns, as the loop benches do.
   * - The supply-dip rows measured nothing at typical and slow (il_peak_ma 0.003 mA).
     - At 50 mA the restart comes 64 us (typical) to 80 us (slow) after the supply returns,
       because SS restarts from 0 V, and the 60 us window ended before it.
     - The dip starts 1 us after the preset, the window closes 10 us after the slow corner's
       first pulse, and a row (supply_dip_restart) holds the first high-side pulse inside it.
   * - A .meas of v(xdut.ss,xdut.fb) stopped the startup bench with "no such vector".
     - Only single nodes were saved.
     - A behavioural node in the bench carries SS less FB.
   * - The bias bench, reading the bias in the drawn core through IBSS into the soft-start,
       gave start_us of 6 us typical and 9.7 us slow, against 0.5 us on the schematic.
     - The soft-start's enable-delay edge, 6 us after EN, glitched the IBSS current for a few
       nanoseconds, and the figure takes the last time the current left its 10 % band.
     - IBSS charges the soft-start's own capacitor in the bench, held empty by a bench device
       while EN is low, so the figure is the bias's alone (0.5 to 1.6 us over the corners).
   * - On the extracted core the 50 mA supply dip drew 1.03 A (typical) and 0.83 A (slow) at
       its restart, with SS 1.44 V above FB when the supply returned (CI run of commit 8d07cb6).
       The schematic had passed.
     - EN follows the supply through the board's 1 kohm, while VDDA lags it behind 10 ohm and
       100 nF, so in the dip EN sat up to 1.3 V below VDDA. The bias and the comparator read EN
       at half of VDDA, so their shutdown clamps (XMPOFF1 on pbias, XMPOFF on IBCMP) turned half
       on and the beta multiplier fell to its zero state. The detector node sense, with no
       current either way, stayed stranded high behind its wiring, so BIASOK stayed high, the
       unbiased comparator held CMP low, MN pulled VOUT to 0.1 V, and the loop restarted on REF.
       The supply monitor's tap node (a 0.14 uA diode stack with 66 fF of wiring) also lagged a
       1 us supply step.
     - EN is read by a skewed inverter that trips at 0.88 to 0.90 V (DC sweep of the
       pair at the three corners) and is buffered, in the bias and in
       the comparator, and every shutdown clamp and the BIASOK gate take the buffered enable.
       Gate capacitors of 1:2 (XMPCUP, XMNCDN) make tap follow a third of a fast step. In a 1 us
       step to 1.2 V (a transient of the core alone, run by hand and not kept) the bias now
       keeps running and BIASOK falls at VDDA of about 1.6 V, at
       typical and slow. A 2 pF capacitor from pbias to VDDA, tried first, did not stop the
       collapse and was removed. With the receiver the 50 mA dip peaks at 181.6 to 200.4 mA
       over the corners with SS 465 to 494 mV below FB as the supply returns, and the 10 mA
       dip at slow at 174.4 mA with SS 577 mV below FB (signoff run of the startup rows alone
       on the circuits of commit 2a89b42).
   * - At the slow corner the extracted loop ran at 1.6 to 1.7 MHz, so its 12 us window held 19
       whole periods and measure.py refused the run.
     - The doubled latch stage raised the window at slow from about 29 to 41 mV, and the
       frequency falls with it.
     - The loop benches measure over 15 us, which holds 20 periods down to 1.45 MHz.

   * - A loop run stopped on "timestep too small" at 1.2 us (typical, 30 mA) with its largest
       step raised from 1 to 3 ns, and at 2.6 us with trtol=30 in place of 7, each with
       "trouble with node vddp_board" (the VDDP decoupling node). In the startup bench a 3 ns
       largest step stopped six of its seven cases at typical (6.5 to 139 us), and a 10 ns step
       stopped the 50 mA supply dip at its first pulse after the dip (101.3 us), with or without
       0.5 nH of ESL in the board's decoupling capacitors and with itl4=100.
     - Not found. Every stop comes at the first switching edges after a stretch of large steps,
       and the step is then cut to 1e-20 s without convergence. reltol 2e-4, gmin 1e-15 and
       maxord 2 stopped too; the trapezoidal rule ran through, but was not taken, because it
       changes every figure's integration.
     - The loop and startup benches keep their 1 ns largest step. Their cost is cut by a shorter
       loop run and the merged core netlist instead (CI cost, section 1).
   * - With KLU as the solver, which ran a loop transient about a tenth faster, the startup
       bench stopped on its timestep at 30.1 us in the release into 0.6 V at fast ("trouble with
       node vddp_board"), on the merged and redrawn core.
     - Not found. The same deck with the default solver ran through (il_peak_ma 189.3 mA).
     - Every deck keeps ngspice's default solver.
   * - With the core's resistor chains merged into one resistor each, the model bench failed at
       typical (ramp delay -0.1 ns, outside its plausible range), and the loop ran at 2.79 MHz
       typical and 3.02 MHz fast.
     - The kit's rppd lumps its body capacitance at its two ends. Magic's segments spread it
       along Rr, which lags the ramp at FB by about 11 ns (section 4), and one merged Rr lost
       that lag, which shortens the loop delay.
     - tools/merge_extracted.py merges parallel fingers only and keeps the resistor segments as
       drawn (its --merge-resistors option merges them too, and no configuration uses it).
   * - The first CI run on the redrawn core (commit 17f626a) stopped on its timestep in 7 of its
       60 converter transients at the default 1 ns step: mismatch sample 1 at 5 mA (7.8 us),
       the release into 1.2 V at slow, the supply ramp at typical and the 50 mA dip at slow,
       each with "trouble with node vddp_board".
     - The compact latch row left the latch nodes at 8.4 and 10.0 fF, below the 20 fF that had
       cured the same stops at latch flips on the schematic (above). The same supply-ramp case
       ran through with 12 fF added to each latch node by hand, and also on Magic's netlist of
       one device a finger, so the margin is small either way.
     - A gate capacitor of 2u/1.5u (about 14 fF above threshold) on each latch node, drawn in
       the latch row beside its diode.
   * - The second CI run (commit 216cba3) stopped once in 60 transients, in mismatch sample 7 at
       50 mA, 3.0 us into the second pass, and the third (commit 65515af, with 0.5 nH of ESL in
       the decoupling capacitors and vntol 1 uV) in three: sample 3 at 5 mA (0.8 us) and the
       releases into 1.2 V and 0.6 V at slow, each with trouble at vddp_board.
     - Not found. Once the step has been cut below about 1e-13 s the 10 uF capacitor leaves the
       matrix too ill-conditioned to recover, so vddp_board is where each stop ends, not where it
       starts. Sample 7 went through with the trapezoidal rule, reltol 5e-5, a 0.5 ns largest
       step, gmin 1e-13 or vntol 1e-6, and stopped with abstol 1e-7; sample 3 went through with
       the trapezoidal rule and on Magic's netlist of one device a finger.
     - The converter's simulations use the trapezoidal rule. On the same netlists it gave the
       eff bench at typical and the reg bench at fast, 50 mA, within 0.002 points of DC error,
       0.01 points of efficiency, 0.15 % of frequency, 0.003 mV of ripple and 0.001 ns of dead
       time of gear (a hand run of each CI deck of commit 65515af with the method changed).
   * - The fourth CI run (commit 623f9e9), with the trapezoidal rule, stopped once in 60 runs:
       the 50 mA supply dip at fast, at 86.6 us, among the first pulses after the dip, with
       trouble at vddp_board.
     - Not found, as above.
     - Not fixed. The four rows of that run (supply_dip and its overshoot, restart and hold
       rows) stand in signoff/pending with the stop as their reason. ngspice is deterministic,
       so the same commit stops at the same place on every machine.
   * - A loop run of 3.6 + 11.5 us from an exact preset of the steady state (the state that a
       first pass gave at an instant of its switching, with the level moved to mean FB over the
       ratio) still left VOUT 0.4 to 0.9 mV off, settling with 2.8 and 11 us time constants,
       which moved the efficiency by up to 1 point (typical, 30 mA).
     - Every preset in the operating point disturbs a stored charge that the loop recovers only
       through Cc, Cr and the divider: a latch left metastable inside its window, SW held at
       1.2 V against Rr's settled charge, an edge started 5 ns early. Holding the comparator's
       latch nodes or the low-side enable latch in the operating point made it fail to
       converge at 5 mA, with gmin and source stepping.
     - The second pass starts from the first pass's own preset, moved to the level that FB
       sets, and measures after a 4 us settle. The efficiency counts the output capacitor's
       change of stored energy as delivered power, and the ripple is the largest peak to peak
       within one period, so that the remaining drift of 0.1 to 0.3 mV is in neither.

3 Layout
========

The drawn core was checked with signoff's DRC and LVS, and its extracted netlist in the
benches above. The failures below were met while it was drawn.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - LVS counted eleven NMOS where the schematic had three.
     - The PCell's w is the total width, so a finger is w/ng tall, and the poly bar drawn at
       the top of w missed the fingers.
     - The bar is drawn at the top of a finger.
   * - Resistor segments overlapped and shorted their ends.
     - The PCell's SegmentSpacing is the pitch of its segments, not the space between them.
     - SegmentSpacing is w + 1 um.
   * - TGO.f (ThickGateOx width) at the gate bars, and TGO.e between devices 0.5 um apart.
     - The added ThickGateOx over the bar was a narrow strip, and neighbouring devices left
       narrow gaps.
     - The ThickGateOx over the bar spans the device, and close gaps are filled.
   * - NBL.a at ntap1 ties beside a PMOS well.
     - A 1 um square tie, or one at the end of a well, leaves slivers of nBuLay.
     - Ties are 1 x 2 um and stand one device in from the well's end.
   * - LU.a and LU.b in long rows.
     - P+ and N+ Activ more than 20 um from a tie.
     - Ties at both ends of long devices and at least every 20 um.
   * - M2.d at a net with one terminal in a row.
     - The track was as short as its via pad (0.087 um2).
     - Every track is at least 0.5 um long.
   * - M1.b between the via pads of a diode or shorted dummy at L = 0.5 um.
     - Gate and drain pads on one track stood 0.15 um apart.
     - The gap is filled in Metal1.
   * - Contact bars at the corners of the guard ring (CntB.a).
     - The contacts of two sides overlapped at each corner.
     - The contacts stop short of the corners.

The extracted capacitance on the nodes that matter is compared below with the schematic's
former estimates, for the drawing before the latch row was redrawn. The redrawn latch nodes
carry 8.4 and 10.0 fF (section 1.2), less than the 20 fF that once cured the timestep stops on
the schematic. No loop run on the redrawn core stopped on its timestep in the runs named in the
CI cost document.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Node
     - Estimate
     - Extracted
     - Largest couplings
   * - latch_fb
     - 20 fF
     - 25.7 fF
     - cross_tail 6.2 fF, latch_ref 5.4 fF
   * - latch_ref
     - 20 fF
     - 26.8 fF
     - cross_tail 6.4 fF, latch_fb 5.4 fF
   * - FB
     - 50 fF
     - 79.9 fF
     - AGND 45.7 fF, node A 19.2 fF, SW 0.002 fF
   * - node A
     - 50 fF
     - 148 fF
     - AGND 84.1 fF, VOUT 43.7 fF
   * - detect
     - 10 fF
     - 21.0 fF
     -
   * - tail
     - 20 fF
     - 120 fF
     - pre_fb 25.7 fF

The FB load makes tau_c 1 % longer and the injected ramp at FB 2.3 % smaller (52.6 mV against
53.9 mV at 2 MHz, typical). The bias's finger widths changed for the drawing (XMN1 to 4 um
fingers, XMP3 and XMP4 to 4 um), and the narrow-width effect moved the reference current from
5.04 to 4.86 uA on the schematic at typical (4.81 uA extracted).


4 Model
=======

The following failures were met in the model bench.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model's own 30 mA loop gave 91.4 % efficiency and VOUT 8 mV above the eff bench's
       at typical, with the same frequency (run of model/decks/loop.sp by hand on the
       extracted core, 8 us settle).
     - Node A was preset 30 mV above VOUT, as if the switches' drop sat between SW and VOUT.
       A's mean is VOUT plus the DCR's drop only, and the error decayed through Rr Cr and Cc
       for longer than the settling time, so the output capacitor was still charging.
     - Node A starts 0.1 ohm times the load above VOUT, and VOUT at the model's mean. The
       loop's figures still come from an 8 us settle against the eff bench's 20 us, so its
       ripple and efficiency are compared with the model only as printed figures.
   * - The injection network fitted to its two AC responses alone (FB over SW, and SW's input
       admittance) gave rth 247 kohm and tau 6.01 us on the drawn core at typical, 18 % and 9 %
       low, with a smaller fit error than the true elements.
     - The split between Cc and Cr is weakly determined by those responses, and a 0.4 %
       departure from the lumped network (resistor end capacitance, extracted wiring) moved it.
     - The operating point's Thevenin resistance at FB is a third term of the least squares.
       The fit gives cc 8.03 pF, rth 300 kohm and tau 6.64 us, and holds to 3 % up to 200 kHz.
   * - The lumped network leaves out about 11 ns of lag of the ramp at FB behind SW (10.5 to
       12.4 ns over the corners), which is about 10 % of the switching frequency at typical.
     - Above about 300 kHz the capacitance of Rr's long rppd body to the substrate takes
       current from SW and delays the ramp, while its size at 2 MHz stays within 0.4 %.
     - The AC run goes on to 10 MHz, the lag at the switching frequency is a parameter
       (ramp_delay), and the model adds it to the loop delay on both edges.
   * - The comparator's delays came out at 10.0 and 8.3 ns with a 20 ns timestep, against
       15.7 and 17.4 ns with 1 ns, and negative with 50 ns.
     - The delay is read from two crossings less than one step apart.
     - The trip deck runs with a 10 ns step and trtol=1, within 0.1 ns of a 2 ns run in about
       30 s, and a delay outside 0.5 to 500 ns fails the run.
   * - SS started ramping 0.5 to 2.4 us after BIASOK rose, so a straight line fitted from 1 us
       took in the knee.
     - At a start from EN low, IBSS sits near 0.24 V and must first lift its own node to the
       pass device's threshold.
     - The fit starts 4 us after BIASOK and runs 8 us, and the lag (ss_ramp_delay) is a
       parameter that the start-up time adds.


5 Datasheet
===========

The following statements of the datasheet were found false, or true under fewer conditions than
they gave. The circuits were not changed.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The pin table said that EN is read with a trip near 0.9 V. With EN driven to 1.2 V the
       whole converter at typical and 10 mA (board of the benches, EN through 1 kohm) raised
       BIASOK and drew its bias current, but SS stayed held at FB, SW gave no pulse in the
       14 us after EN, and VOUT stayed at 0 V. At 1.8 V it started normally.
     - Only the skewed receivers in the bias and the comparator trip near 0.9 V. The
       soft-start's release gate (the NAND of EN and BIASOK in cb_softstart) and the drivers'
       enable gate (XENABLEN in cb_nonoverlap, on VDDP) are plain gates. In a DC sweep of EN with
       cb_core, cb_softstart and cb_nonoverlap loaded as cinder_buck wires them, those two
       changed state at 1.42 V typical, 1.26 V slow and 1.60 V fast (1.21 to 1.65 V over seven
       corners), the receivers at 0.80 to 0.98 V. Every bench drives EN to the supply, and the
       0.88 to 0.90 V sweep of section 2 covered the receivers alone. Both runs were made by
       hand and not kept.
     - The pin table asks for EN driven to VDDA and says that a 1.2 V logic level leaves the
       converter off. No trip figure is given, because no bench of the project measures one.
   * - Section 6.3 and the electrical characteristics gave the pre-charged droop (at most
       44.8 mV from 1.2 V) with no load. At 50 mA, typical, the droop from 1.2 V was 58.3 mV
       (startup deck at 50 mA, run by hand and not kept).
     - The startup bench measures the droop at 10 mA only. A heavier load discharges the
       output faster while SS catches up with FB.
     - Both places give the load (10 mA), and section 6.3 says that the droop grows with it.
   * - The feature list quoted the CI run of commit 3a859b6 (0.66 % worst mismatch sample)
       while the tables of section 4 came from the CI run of commit 623f9e9 (1.23 %).
     - The tables were regenerated from the later run and the feature list was not.
     - Every figure of the feature list is taken from the run that made the tables, and the
       list names that run.

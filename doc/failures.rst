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
     - The input pair became a preamplifier of gain about 2 into its 100 um2 diode loads,
       followed by a small PMOS latch stage whose cross-coupled NMOS pair runs from its own
       16 uA tail. The delay is 17 ns at typical.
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

The faster comparator costs offset. Its random offset is 2.25 mV (one sigma) at FB, or 1.13 %
(three sigma) at VOUT, against the 0.45 % share of the plan's DC-error budget, because the latch
stage's own offset is divided only by the preamplifier gain. Four times the latch area brought the
delay back to 30 ns, so that was not taken. The specification's 3 % limit is held by the mismatch
run (dc_error_mismatch), not by the budget.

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
   * - Loop transients stopped on "timestep too small" at a comparator edge (5 mA typical at
       22.5 us, 30 mA slow at 12.5 us, and within 1 us with a 2 ns step limit).
     - Every failure fell on a flip of the comparator's latch, where the step is cut short.
       At such steps the 10 uF and 4.7 uF board capacitors, with nothing but milliohms in
       series, most likely leave the matrix ill-conditioned, and the step was cut on to
       1e-21 s. More Newton iterations did not help, and looser tolerances only moved the
       failure to another edge.
     - Each board capacitor carries 0.5 nH of ESL, as a real MLCC does. All three reproducers
       then ran to their end with the earlier tolerances. The benches also keep gear,
       reltol 1e-4, abstol 1 nA, vntol 10 uV and 1 Tohm from every node to ground as margin.

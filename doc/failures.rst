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

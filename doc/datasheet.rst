.. ----------------------------------------------------------------------------
.. datasheet.rst   CINDER-BUCK datasheet
.. ----------------------------------------------------------------------------

=======================================================
CINDER-BUCK  1.2 V hysteretic step-down converter macro
=======================================================

1 Description
=============

CINDER-BUCK is a synchronous step-down converter macro on IHP SG13G2 that supplies a 1.2 V core
rail at 5 to 50 mA from a 3.0 to 3.6 V rail, with a 2.2 uH inductor and a 4.7 uF ceramic
capacitor off chip. It is meant for a sensor-node controller that sleeps most of the time and
must bring its core rail up quickly, so it has no clock to start and no compensation network to
settle. A continuous-time comparator with built-in hysteresis compares the divided output with
the 0.6 V reference and switches the power stage directly, and an RC network from the switch
node injects the ramp that the low-ESR capacitor cannot provide. Every device is sg13_hv.

Features:

* 83.3 % efficiency at 30 mA and 3.3 V (typical, extracted core), at least 81.0 % over the corners
* output within 0.28 % of 1.2 V at 5 and 50 mA at every corner, 1.23 % worst of ten mismatch
  samples at typical
* 2.28 to 2.68 MHz switching over corners and loads, at most 1.98 mV ripple at 50 mA
* start-up to 2 % in 157 us typical at 10 mA (model), and a start into a pre-charged output with
  the low-side switch held off until the first high-side pulse
* 0.655 uA shutdown current at 125 C, fast process, 3.6 V

The figures above are those of the CI run of commit 623f9e9 on 2026-12-24, which made the tables
of section 4.

The blocks are connected as follows. The core (bias, divider and comparator) is drawn and
extracted, and the soft-start, the non-overlap generator and the power switches are schematics.

.. code-block:: text

                VDDA                                                      VDDP
                  |                                                         |
           +------+------+  IBCMP  +---------------+  CMP  +---------------+ GP +----------+
      EN --| cb_bias     |-------->| cb_comparator |------>| cb_nonoverlap |--->| cb_power |-- SW
           +--+------+---+         +--^----^----^--+       +---------------+ GN +----+-----+
              |      |   BIASOK       |    |    |                  ^               |
              |      +----------------+----+----+------------------+              PGND
              |                       |  VREF   | SS
              |               +-------+------+  +--------------+
              |               | cb_divider   |  | cb_softstart |<-- EN, BIASOK
              |               +--^-------^---+  +------^-------+
              |                 VOUT     SW            |
              +----------------------- IBSS -----------+

2 Pins
======

The macro's ports are listed below in the order of the cinder_buck subcircuit.

====== ========= ==================================================================
Pin    Type      Function
====== ========= ==================================================================
VDDA   supply    analog supply, 3.0 to 3.6 V, decoupled by 100 nF
VDDP   supply    power-stage supply, 3.0 to 3.6 V, decoupled by 10 uF
AGND   ground    analog ground
PGND   ground    power ground
EN     input     enable, active high, driven to VDDA. The soft-start and the switch drivers
                 read it at about half the supply, so a 1.2 V logic level leaves the
                 converter off.
VREF   input     0.6 V reference, through its source impedance (10 kohm on the bench)
VOUT   input     output sense, to the divider
SW     output    switch node, to the inductor and the injection network
====== ========= ==================================================================

3 Ratings and operating conditions
==================================

The absolute maximum ratings are those of the kit's sg13_hv devices. The specification's
3.6 V supply exceeds the kit's 3.3 V rating between gate and source by 9 %. Every device whose
gate can see the full supply has L of at least 0.5 um (PMOS) or 0.6 um (NMOS), and the power
switches' gates swing to 3.32 V and 3.33 V at 3.3 V (eff bench, typical).

===================================== ======================== ===========================
Parameter                             Rating                   Note
===================================== ======================== ===========================
VDDA, VDDP to ground                  3.3 V nominal            3.6 V is 9 % above it
Drain-source voltage                  5.3 V minimum breakdown  SW reaches 4.29 V at fast
Gate-source voltage                   3.3 V                    reached at the supply
Junction temperature                  -40 to 125 C             the corners' range
===================================== ======================== ===========================

The recommended operating conditions are these.

===================================== ======== ======== ======== ======
Parameter                             Min      Typ      Max      Unit
===================================== ======== ======== ======== ======
Supply, VDDA and VDDP                 3.0      3.3      3.6      V
Load current                          5                 50       mA
Reference                                      0.6               V
Inductor (DCR 0.1 ohm, Q 30 at 2 MHz)          2.2               uH
Output capacitor (ESR 10 mohm)                 4.7               uF
Temperature                           -40      27       125      C
===================================== ======== ======== ======== ======

4 Electrical characteristics
============================

The table gives each figure over the three corners: typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V,
-40 C, wcs passives) and fast (ff, 3.6 V, 125 C, bcs passives). Min and max are the least and the
largest over the corners and the row's loads, and a figure taken at one corner alone stands in
the column of that corner's kind (typical, or min and max for the fast corner's shutdown current).
The source column says where a figure comes from: X for transistors, with the core extracted from
its drawn layout and the other blocks on the schematic, and M for the model.

.. electrical: begin

Generated by tools/datasheet_tables.py from the CI run of commit 623f9e9 on 2026-12-24 (signoff/cinder_buck.toml and signoff/cb_core.toml).

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 8 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output voltage
     - 5 mA
     - 1.202
     - 1.203
     - 1.203
     - V
     - X
   * - Output voltage
     - 30 mA
     - 1.202
     - 1.202
     - 1.203
     - V
     - X
   * - Output voltage
     - 50 mA
     - 1.201
     - 1.202
     - 1.203
     - V
     - X
   * - DC error
     - 5 and 50 mA
     - 0.12
     - 0.22/0.19
     - 0.28
     - %
     - X
   * - DC error, 10 mismatch samples
     - 5 and 50 mA, typical
     - 0.01
     - 0.42 (mean)
     - 1.23
     - %
     - X
   * - Output ripple
     - 50 mA
     - 1.83
     - 1.87
     - 1.98
     - mV
     - X
   * - Switching frequency
     - 5 and 50 mA
     - 2.28
     - 2.46/2.48
     - 2.68
     - MHz
     - X
   * - Period spread
     - 5 and 50 mA
     - 0.02
     - 0.02/0.05
     - 0.05
     - %
     - X
   * - Efficiency
     - 5 mA
     - 43.0
     - 47.3
     - 50.8
     - %
     - X
   * - Efficiency
     - 30 mA
     - 81.0
     - 83.3
     - 84.6
     - %
     - X
   * - Efficiency
     - 50 mA
     - 85.6
     - 87.3
     - 88.1
     - %
     - X
   * - Controller current
     - 30 mA, typical
     - 
     - 121
     - 
     - uA
     - X
   * - Controller current
     - 30 mA
     - 92.8
     - 121
     - 176
     - uA
     - X
   * - Shutdown current
     - EN low, fast
     - 0.655
     - 
     - 0.655
     - uA
     - X
   * - Dead time, rising SW
     - 30 mA
     - 2.66
     - 2.69
     - 3.03
     - ns
     - X
   * - Dead time, falling SW
     - 30 mA
     - 2.54
     - 2.71
     - 3.15
     - ns
     - X
   * - Highest SW voltage
     - 30 mA
     - 3.90
     - 4.10
     - 4.29
     - V
     - X
   * - Bias start-up
     - EN, and a supply ramp
     - -0.00383
     - 0.509/1.50
     - 1.70
     - us
     - X
   * - Peak inductor current, start
     - 10 mA, 60 us after EN
     - 145
     - 145
     - 239
     - mA
     - X
   * - Start-up time to 2 %
     - 10 mA
     - 102
     - 157
     - 214
     - us
     - M
   * - Droop at a pre-charged start
     - 10 mA, from 1.2 and 0.6 V
     - 1.21
     - 43.0/4.21
     - 44.8
     - mV
     - X
   * - Peak current, supply dip
     - 1.2 V for 20 us, 50 mA
     - 
     - pending
     - 
     - mA
     - X
   * - Comparator window at FB
     - 
     - 29.6
     - 33.5
     - 37.6
     - mV
     - X
   * - Comparator delay
     - 0.05 and 1 V/us
     - 15.1
     - 16.6
     - 19.8
     - ns
     - X
   * - Core trip midpoint at VOUT
     - core alone
     - 1.200
     - 1.200
     - 1.200
     - V
     - X
   * - Core window at VOUT
     - core alone
     - 55.3
     - 64.4
     - 73.6
     - mV
     - X

.. electrical: end

5 Typical characteristics
=========================

The curves below were drawn by ``tools/curves.py`` (``make curves``) from the runs that their
footers name, at the typical corner unless stated. The transistor runs have the core extracted
from its drawn layout and the other blocks on the schematic.

Efficiency against load is the model's at each corner, with the transistors' figures from the
reg and eff benches of the sign-off run laid over it.

.. image:: efficiency.png

The model's losses at 30 mA are stacked below for each corner.

.. image:: losses.png

A start from EN into an empty output at 10 mA is shown below, with VOUT, the inductor current
and SS. The transistors settle within 2 % 160.5 us after EN, against the
model's 156.6 us, with 149.5 mA at most in the inductor (startup curve run, typical).

.. image:: startup.png

The steady-state waveforms at 30 mA are shown below: SW, the inductor current, VOUT and FB.

.. image:: steady.png

A load step from 5 to 50 mA and back, with 1 us edges, is shown below. The output falls by 10.2 mV on the
rising step and is back within 10 mV of its former level in 3.1 us, and rises by 10.1 mV on the
falling step and is back in 2.9 us (load_step run of commit 3a859b6).

.. image:: load_step.png

6 Operation
===========

6.1 Hysteretic control with ripple injection
--------------------------------------------

The comparator turns the high-side switch on when FB falls through its lower trip point and off
when FB rises through its upper one, so the window and the ramp's slope at FB set the switching
frequency. The ceramic capacitor's ripple is a few mV, too little for the comparator, so Rr
charges Cr from SW and the triangle on Cr is coupled into FB through Cc. The triangle is in phase
with the inductor current and has no mean, so it sets the frequency without moving the DC level.
To first order the frequency is

    f = Vout (1 - Vout / Vin) / (tau Vh + td Vin)

with tau = Rr Cr, the window Vh at FB and the loop delay td from the comparator through the
switch. Cc and the divider's 300 kohm form a high-pass, whose time constant (2.4 us typical) stays
long against the off-time, and the ramp's reach Vin tau_c / tau stays above three windows at
every corner. The converter runs in forced continuous conduction: at 5 to 50 mA the inductor
current reverses every cycle, so both edges of SW are soft.

6.2 Soft-start
--------------

A second PMOS input, gated by SS, sits beside the REF input, so the comparator compares FB with
the lower of REF and SS. After the release, 52 nA charges 11.4 pF and SS rises at about
4.5 mV/us, and the output follows twice SS. Where SS nears REF the two parallel devices share
the reference side, and the threshold that the comparator sees lies below both. It reaches REF
only once SS is some 40 mV past it, which the model holds as the hand-over from SS to REF.

6.3 Start into a pre-charged output
-----------------------------------

While EN or BIASOK is low, SS first discharges and then, once the supply monitor reports VDDA
healthy, follows FB. A release into a pre-charged output therefore starts where the output is.
The low-side switch stays off after every release until the first high-side pulse, so the output
is never pulled down through the inductor. At 10 mA a release into 1.2 V droops by at most
44.8 mV before the first pulse, because nothing switches until FB falls half a window below the
threshold. The droop grows with the load, because a heavier load discharges the output faster
while SS catches up with FB.

6.4 Brown-out
-------------

BIASOK carries a supply monitor (VDDA against about 1.9 V), because the beta multiplier keeps
running at 1.2 V. A dip of the supply resets SS to 0 V, and the converter restarts with
soft-start when the supply returns. A dip to 1.2 V for 20 us at 50 mA restarts with at most
158.9 mA in the inductor at typical and 139.7 mA at slow, and meets its overshoot limit at both.
At fast that run stopped on its timestep among the first pulses after the dip and gave no
figure, so the row stands in the pending list (CI run of commit 623f9e9).

6.5 Dead time
-------------

A NAND latch on the sensed switch gates turns each switch on only after the other's gate has
passed its threshold. The dead times are 2.5 to 3.2 ns on both edges at every corner, with no
overlap. During them SW swings to about -1.3 V and VDDP + 0.7 V, at most 4.3 V, below the
5.3 V breakdown.

7 Model
=======

The Python model (``model/equations.py``, numpy and scipy) holds the converter as two linear
circuits, one for each state of the switches: the inductor with its DCR and AC loss, the output
capacitor with its ESR and the load, each switch as its on-resistance, and the injection network
(Rr, Cr, Cc, the divider's resistance and FB's capacitance). The periodic steady state follows
exactly from the matrix exponential of each state. The on-time and the off-time are the two
unknowns, fixed by the conditions that FB crosses the upper trip point one loop delay before the
high side turns off and the lower trip point one loop delay before it turns on. The loop delay is
the comparator's delay at the ramp's own slope, the driver's delay from CMP to SW, and the ramp's
lag at FB. Ripple, output level, currents and losses are read from the same waveforms.

The model bench (``model/bench.py``, bench model in ``signoff/cinder_buck.toml``) measures every
parameter at the corner on the same netlists as the other benches, the core as extracted. The
decks in ``model/decks/`` run the divider in AC, the comparator with slow triangles and ramps at
the loop's slopes, the switches at 0.1 A, the non-overlap generator into the power stage at
2.1 MHz, and the bias with the soft-start from EN. The bench then runs the transistor loop at
30 mA for 8 us from a preset and compares the two frequencies (model_fsw_agreement, at most
20 %). No figure of this section comes from another bench.

7.1 Block parameters
--------------------

The parameters that the bench measured are these.

.. model parameters: begin

Generated by tools/datasheet_tables.py from the CI run of commit 623f9e9 on 2026-12-24 (signoff/cinder_buck.toml and signoff/cb_core.toml).

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Block parameter
     - Unit
     - Typical
     - Slow
     - Fast
   * - Divider ratio
     - 
     - 0.500
     - 0.500
     - 0.500
   * - Rr
     - kohm
     - 324
     - 353
     - 298
   * - Cr
     - pF
     - 20.5
     - 22.5
     - 18.5
   * - Cc
     - pF
     - 8.03
     - 8.83
     - 7.23
   * - Divider resistance at FB
     - kohm
     - 300
     - 437
     - 179
   * - Ramp lag at FB
     - ns
     - 11.4
     - 12.4
     - 10.5
   * - Comparator window at FB
     - mV
     - 33.5
     - 29.6
     - 37.7
   * - Comparator centre
     - mV
     - 0.00
     - -0.01
     - 0.01
   * - Hand-over shift, SS at REF
     - mV
     - -40.7
     - -32.0
     - -56.0
   * - Comparator delay, FB rising
     - ns
     - 12.5
     - 11.8
     - 13.0
   * - Comparator delay, FB falling
     - ns
     - 13.4
     - 12.3
     - 15.0
   * - Driver delay, SW falling
     - ns
     - 1.61
     - 1.65
     - 1.72
   * - Driver delay, SW rising
     - ns
     - 1.46
     - 1.45
     - 1.60
   * - MP on-resistance
     - ohm
     - 1.01
     - 1.19
     - 0.957
   * - MN on-resistance
     - ohm
     - 0.626
     - 0.539
     - 0.769
   * - Driver energy a period
     - pJ
     - 308
     - 232
     - 400
   * - SS slope
     - mV/us
     - 4.33
     - 3.07
     - 6.86
   * - Controller current, CMP high
     - uA
     - 103
     - 78.6
     - 149

.. model parameters: end

7.2 Predicted figures
---------------------

The model's figures at each corner are given below, with the transistor loop's frequency beside
its own.

.. model figures: begin

Generated by tools/datasheet_tables.py from the CI run of commit 623f9e9 on 2026-12-24 (signoff/cinder_buck.toml and signoff/cb_core.toml).

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Figure
     - Unit
     - Typical
     - Slow
     - Fast
   * - Switching frequency, 30 mA
     - MHz
     - 2.42
     - 2.24
     - 2.60
   * - Transistor loop, 30 mA
     - MHz
     - 2.47
     - 2.29
     - 2.66
   * - Frequency error
     - %
     - 2.17
     - 2.17
     - 2.19
   * - First-order frequency
     - MHz
     - 2.48
     - 2.30
     - 2.65
   * - Ramp reach at FB
     - mV
     - 1200
     - 1460
     - 847
   * - Inductor ripple, 30 mA
     - mA
     - 144
     - 146
     - 141
   * - Output ripple, 50 mA
     - mV
     - 1.93
     - 2.06
     - 1.83
   * - Efficiency, 5 mA
     - %
     - 48.0
     - 50.9
     - 44.1
   * - Efficiency, 30 mA
     - %
     - 83.1
     - 84.5
     - 80.9
   * - Efficiency, 50 mA
     - %
     - 87.3
     - 88.1
     - 85.6
   * - Start-up time to 2 %, 10 mA
     - us
     - 157
     - 214
     - 102
   * - Comparator noise at FB (estimate)
     - uV rms
     - 26.0
     - 22.2
     - 30.9

.. model figures: end

The model's other figures are compared below with the reg and eff benches at the same corner and
load (``tools/model_agreement.py``, which ``make check`` runs after the sign-off). Those benches
settle for 20 us and measure over 15 us, longer than the model bench's own loop, whose output is
still moving a little through the injection network's slow modes.

.. model agreement: begin

Generated by tools/datasheet_tables.py from the CI run of commit 623f9e9 on 2026-12-24 (signoff/cinder_buck.toml and signoff/cb_core.toml).

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 17 17 18

   * - Corner
     - Load
     - Figure
     - Model
     - Transistors
     - Gap %
   * - typical
     - 5 mA
     - fsw_mhz
     - 2.41
     - 2.46
     - -2.16
   * - typical
     - 5 mA
     - ripple_mv
     - 1.95
     - 1.91
     - +2.34
   * - typical
     - 5 mA
     - efficiency_pct
     - 48.0
     - 47.3
     - +1.57
   * - typical
     - 5 mA
     - vout_mean_v
     - 1.203
     - 1.203
     - +0.01
   * - typical
     - 30 mA
     - fsw_mhz
     - 2.42
     - 2.47
     - -2.17
   * - typical
     - 30 mA
     - ripple_mv
     - 1.94
     - 1.89
     - +2.93
   * - typical
     - 30 mA
     - efficiency_pct
     - 83.1
     - 83.3
     - -0.17
   * - typical
     - 30 mA
     - vout_mean_v
     - 1.203
     - 1.202
     - +0.02
   * - typical
     - 50 mA
     - fsw_mhz
     - 2.43
     - 2.48
     - -2.08
   * - typical
     - 50 mA
     - ripple_mv
     - 1.93
     - 1.87
     - +3.24
   * - typical
     - 50 mA
     - efficiency_pct
     - 87.3
     - 87.3
     - -0.05
   * - typical
     - 50 mA
     - vout_mean_v
     - 1.203
     - 1.202
     - +0.02
   * - slow
     - 5 mA
     - fsw_mhz
     - 2.23
     - 2.28
     - -2.20
   * - slow
     - 5 mA
     - ripple_mv
     - 2.07
     - 2.00
     - +3.85
   * - slow
     - 5 mA
     - efficiency_pct
     - 50.9
     - 50.8
     - +0.17
   * - slow
     - 5 mA
     - vout_mean_v
     - 1.202
     - 1.202
     - 0.00
   * - slow
     - 30 mA
     - fsw_mhz
     - 2.24
     - 2.29
     - -2.19
   * - slow
     - 30 mA
     - ripple_mv
     - 2.07
     - 1.99
     - +3.88
   * - slow
     - 30 mA
     - efficiency_pct
     - 84.5
     - 84.6
     - -0.20
   * - slow
     - 30 mA
     - vout_mean_v
     - 1.202
     - 1.202
     - 0.00
   * - slow
     - 50 mA
     - fsw_mhz
     - 2.24
     - 2.29
     - -2.14
   * - slow
     - 50 mA
     - ripple_mv
     - 2.06
     - 1.98
     - +3.77
   * - slow
     - 50 mA
     - efficiency_pct
     - 88.1
     - 88.1
     - -0.06
   * - slow
     - 50 mA
     - vout_mean_v
     - 1.202
     - 1.201
     - +0.01
   * - fast
     - 5 mA
     - fsw_mhz
     - 2.58
     - 2.64
     - -2.14
   * - fast
     - 5 mA
     - ripple_mv
     - 1.86
     - 1.87
     - -0.41
   * - fast
     - 5 mA
     - efficiency_pct
     - 44.1
     - 43.0
     - +2.53
   * - fast
     - 5 mA
     - vout_mean_v
     - 1.204
     - 1.203
     - +0.02
   * - fast
     - 30 mA
     - fsw_mhz
     - 2.60
     - 2.66
     - -2.16
   * - fast
     - 30 mA
     - ripple_mv
     - 1.85
     - 1.85
     - -0.20
   * - fast
     - 30 mA
     - efficiency_pct
     - 80.9
     - 81.0
     - -0.15
   * - fast
     - 30 mA
     - vout_mean_v
     - 1.203
     - 1.203
     - +0.03
   * - fast
     - 50 mA
     - fsw_mhz
     - 2.62
     - 2.68
     - -2.08
   * - fast
     - 50 mA
     - ripple_mv
     - 1.83
     - 1.83
     - +0.06
   * - fast
     - 50 mA
     - efficiency_pct
     - 85.6
     - 85.6
     - -0.03
   * - fast
     - 50 mA
     - vout_mean_v
     - 1.203
     - 1.203
     - +0.03

.. model agreement: end

In the run of these tables the model's frequency is 2.1 to 2.2 % below the transistors' at every
corner and load, its output level is within 0.03 % and its efficiency within 2.6 %. The largest
gap is the output ripple at the slow corner, 3.9 % above the transistors' at 30 mA. No gap is
past 20 %.

7.3 DC-error budget
-------------------

The systematic error of the output is the sum of the shares below, each as a share of 1.2 V at
30 mA. The divider's share is its ratio's departure from one half, and the comparator's is the
midpoint of its trip points less REF. The delay overshoot is half the difference of the
overshoots past the two trip points, (Vin - Vout) td_off / tau against Vout td_on / tau at FB. The
remainder is the shape of the ramp through the high-pass and the output's own ripple at FB.
There is no trim, so every error is untrimmed. The random part is not in the model: the
comparator's offset and the divider's mismatch are measured in dc_error_mismatch, ten fixed
seeds with the extracted core in the loop.

.. model budget: begin

Generated by tools/datasheet_tables.py from the CI run of commit 623f9e9 on 2026-12-24 (signoff/cinder_buck.toml and signoff/cb_core.toml).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Share of the DC error at 30 mA
     - Typical %
     - Slow %
     - Fast %
   * - Divider ratio
     - 0.00
     - 0.00
     - 0.00
   * - Comparator centre (offset and window centring)
     - 0.00
     - 0.00
     - 0.00
   * - Delay overshoot
     - 0.27
     - 0.16
     - 0.42
   * - Ramp shape through the high-pass, output ripple
     - -0.06
     - -0.02
     - -0.13
   * - Systematic in all
     - 0.22
     - 0.14
     - 0.29

.. model budget: end

7.4 Loss breakdown
------------------

The losses at 30 mA are given below. Conduction is the switch current's square through each
switch's on-resistance, the AC loss is the inductor's voltage across its 829 ohm, and the gate
drive is the driver's measured energy a period times the frequency. The switch node's charge
costs only what the dead time's current cannot swing itself, which is nothing at these loads,
because the inductor current reverses every cycle. Dead-time conduction is the switch node's
excursion beyond the rails while the peak or the valley current flows for the dead time.

.. model losses: begin

Generated by tools/datasheet_tables.py from the CI run of commit 623f9e9 on 2026-12-24 (signoff/cinder_buck.toml and signoff/cb_core.toml).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Loss at 30 mA
     - Typical mW
     - Slow mW
     - Fast mW
   * - Inductor DCR
     - 0.264
     - 0.269
     - 0.257
   * - Inductor AC loss
     - 3.04
     - 2.59
     - 3.50
   * - Switch conduction
     - 2.06
     - 2.23
     - 2.16
   * - Switch node charge (fCV^2) and overlap
     - 0
     - 0
     - 0
   * - Dead-time conduction
     - 0.864
     - 0.780
     - 1.05
   * - Gate drive
     - 0.744
     - 0.518
     - 1.04
   * - Controller
     - 0.340
     - 0.236
     - 0.536
   * - Output capacitor ESR
     - 0.0174
     - 0.0179
     - 0.0166

.. model losses: end

7.5 Start-up time
-----------------

The start-up time at 10 mA runs from EN to the output within 2 % of its final level. It adds
BIASOK's delay after EN, the lag before SS starts to ramp, SS's ramp from its released level to
the level where the comparator's threshold is within 2 % of REF, and one switching period.
Where SS nears REF, the SS and REF devices share the reference side. With the three devices
matched, the FB device's overdrive u0 equals the root of the sum of the squares of the two
parallel overdrives, and the measured hand-over shift (the threshold with SS at REF, less REF)
gives u0 = -shift / (1 - 1/sqrt(2)). SS must therefore pass REF by about 40 mV at typical before
the output is within the band.

7.6 Comparator noise
--------------------

The comparator's noise is an estimate, from .noise on the preamplifier with FB at REF, referred
to FB and integrated from 1 kHz to the switching frequency. ngspice has no periodic noise
analysis and its devices are silent in a transient, so the latch stage's noise, which the
preamplifier's gain divides, and the sources' resistors are left out. The rppd loads were
checked to make their 4kTR noise in .noise first. The estimate is about 25 uV rms at FB at
typical, against a 34 mV window and a ramp of about 0.3 V/us, so it moves the trip points by
about 0.1 ns.

8 Drawn core
============

The core is drawn by ``layout/cb_core.py`` with the kit's PCells and passes the kit's DRC and
LVS (``signoff/cb_core.toml``). The preamplifier pair is a common centroid, the latch pairs are
ABBA, and the divider's 8 + 8 units are interleaved with a dummy at each end. The core's own
bench holds the midpoint of its trip points at 1.200 V at the three corners and its window at
55.3 to 73.6 mV at VOUT (CI run of commit 623f9e9, extracted).

.. image:: cb_core.png

9 Application information
=========================

9.1 Inductor and capacitor
--------------------------

The frequency and the ripple follow from 2.2 uH and 4.7 uF. A smaller inductance raises the
inductor ripple and the AC loss in proportion. The capacitor's ESR adds to the output ripple
directly (10 mohm alone gives 1.5 mV against the 150 mA inductor ripple at 30 mA typical), so an
X5R or X7R part with at most 10 mohm is assumed. The inductor's AC loss (Q of 30 at 2 MHz) is the largest single loss
at 30 mA, larger than the switches' conduction, so a low-loss core material pays directly.

9.2 Layout of SW and FB
-----------------------

SW swings 3.6 V in a few ns and carries the inductor current. Keep it short and wide from the
macro to the inductor, on its own metal, and away from FB, VREF and the core. FB and VREF are
high-impedance nodes (300 kohm and 10 kohm), so any coupling from SW into them becomes an error
in the output or a false trip. The core brings FB out only for the soft-start's hold switch, on a
shielded wire. Decouple VDDP next to the macro, with its return on PGND, and keep AGND and PGND
apart up to one point.

10 Limitations
==============

The converter runs in forced continuous conduction at every load. At 5 mA the inductor's
reverse current and the fixed losses take efficiency down to 43.0 to 50.8 % (47.3 % typical, section 4).
A pulse-skipping light-load mode with a zero-crossing detector would lift it and is not built.

The comparator delay meets its 20 ns limit at the three corners, at most 19.8 ns (section 4).
At two crossings of the corners, run outside CI, it misses: 21.04 ns at slow process hot and
20.79 ns at fast process with the wcs passives (corner crossings, section 4). Both stand in the
pending list.

The comparator's window shrinks at slow process, cold, with the wcs passives, where its latch
stage has the least headroom (29.6 mV at FB at the slow corner against a 25 mV floor). Before
the latch row was redrawn, the window with SS at 0.1 V was 30.2 to 45.3 mV over the corners and
crossings, widest at fast (45.3 against 37.8 mV with SS at 0.6 V), so the first soft-start
pulses there run at a lower frequency than the steady state (corner crossings, section 3.2). It
has not been recorded on the redrawn core.

Comparator noise is an estimate from .noise, because ngspice has no periodic noise analysis and
its devices are silent in a transient.

.. ----------------------------------------------------------------------------
.. ci_cost.rst   CPU time of CI, and the deck changes that cut it
.. ----------------------------------------------------------------------------

=====================
CINDER-BUCK CI cost
=====================

1 Where the time goes
=====================

CI runs `signoff run` whole on the drawn core and on the converter. Almost all of its time is
ngspice transients of the whole converter, each on one thread. On the extracted core a
transient of the loop pays about 1,100 time steps a switching period: about 420 at the 1 ns
largest step between edges, and about 350 of 5 to 20 ps at each of the two switch edges,
where the step is set by the simulator's error control. A loop run therefore costs in
proportion to the time it simulates, and a larger largest step only saves the flat parts
(design failures, section 2, for why it is kept at 1 ns).

The CI run of commit 699f297 took 68.8 minutes on eight cores and 456 CPU-minutes, as the
CINDER-BUCK architecture records in its section 5: 29 loop runs 271 (20 of them the mismatch
samples), 18 startup runs 147, the model and its fault about 44, and everything else under 15.
The same decks, run here at typical and fast with six to eight runs sharing eight cores, took
507 to 528 s a loop run and 382 to 806 s a startup run.

The cost was cut in three ways, none of which drops a row, a corner, a sample or a case.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Change
     - What it saves
   * - Loop deck in two passes
     - A loop run simulates 2.4 + 9.5 us in place of 35 us (section 2.1).
   * - Merged extraction of the core
     - The core is simulated with its parallel fingers as one instance (77 MOS in place of
       181), with Magic's resistor segments and capacitance kept (section 2.3).
   * - Model loop of 8 us
     - The model's own transistor loop, which only gives its frequency, runs 8 us in place of
       15 us (section 2.4).

1.1 The CI run
--------------

.. cost: begin

The table gives the CPU time of every check of the CI run of commit 623f9e9 on 2026-12-24 (bash .ci/run, signoff/cb_core.toml and signoff/cinder_buck.toml, 33.8 minutes on eight cores), by bench and corner, as `tools/cpu_time.py` reads it from signoff's logs (each run on one thread, so its wall time).

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Configuration
     - Item
     - Corner
     - CPU-min
   * - cb_core
     - core
     - fast
     - 1.7
   * - cb_core
     - core
     - slow
     - 1.6
   * - cb_core
     - core
     - typical
     - 1.5
   * - cb_core
     - drc
     - 
     - 0.3
   * - cb_core
     - fault fb_drain_on_pre_ref
     - 
     - 0.1
   * - cb_core
     - lvs
     - 
     - 0.0
   * - cb_core
     - pex
     - 
     - 0.0
   * - cb_core
     - all
     - 
     - 5.4
   * - cinder_buck
     - bias
     - fast
     - 0.1
   * - cinder_buck
     - bias
     - slow
     - 0.2
   * - cinder_buck
     - bias
     - typical
     - 0.1
   * - cinder_buck
     - comparator
     - fast
     - 3.6
   * - cinder_buck
     - comparator
     - slow
     - 3.4
   * - cinder_buck
     - comparator
     - typical
     - 3.7
   * - cinder_buck
     - eff
     - fast
     - 2.9
   * - cinder_buck
     - eff
     - slow
     - 2.7
   * - cinder_buck
     - eff
     - typical
     - 2.9
   * - cinder_buck
     - fault dead_startup_leg
     - 
     - 0.7
   * - cinder_buck
     - fault softstart_cap
     - 
     - 8.5
   * - cinder_buck
     - leakage
     - fast
     - 0.0
   * - cinder_buck
     - model
     - fast
     - 2.8
   * - cinder_buck
     - model
     - slow
     - 2.9
   * - cinder_buck
     - model
     - typical
     - 2.9
   * - cinder_buck
     - nonoverlap
     - fast
     - 0.3
   * - cinder_buck
     - nonoverlap
     - slow
     - 0.4
   * - cinder_buck
     - nonoverlap
     - typical
     - 0.3
   * - cinder_buck
     - reg
     - fast
     - 5.1
   * - cinder_buck
     - reg
     - slow
     - 5.7
   * - cinder_buck
     - reg
     - typical
     - 5.6
   * - cinder_buck
     - reg mismatch
     - typical
     - 45.6
   * - cinder_buck
     - shutdown
     - fast
     - 0.1
   * - cinder_buck
     - startup
     - fast
     - 34.6
   * - cinder_buck
     - startup
     - slow
     - 37.6
   * - cinder_buck
     - startup
     - typical
     - 29.6
   * - cinder_buck
     - all
     - 
     - 202.0
   * - total
     - all
     - 
     - 207.4

.. cost: end

The whole of CI came to 207.4 CPU-minutes against 456 before, with every row, corner, sample and
case. The 50 mA supply dip at fast stopped on its timestep at 86.6 us of its 123 us (design
failures, section 2), so its share of the startup bench is a little short of a whole run. On a
machine of two cores the same work takes about 104 minutes, inside CI's 120.

2 Deck changes and their figures
================================

2.1 Loop deck
-------------

The output level reaches the comparator's threshold only through Cc, Cr and the divider. With
FB held at the comparator's threshold, the output's error relaxes with time constants of about
2.8 and 11 us (Cc over the divider's 300 kohm, Rr Cr). The former deck started VOUT at 1.2 V,
settled for 20 us and measured 15 us, so it still carried about 16 % of the starting error at
the window's start and read the DC error that much low. The new deck runs a first pass of
2.4 us, whose FB has reached its mean after two periods, and takes the level that the output
settles to as mean FB over the divider's ratio. The second pass starts from that level, settles
4 us and measures over 5.5 us (at least 11 whole periods down to 2 MHz). REF is lifted 40 mV
for the first 30 ns of each pass, so that the comparator, which is bistable inside its window,
never waits with the high side off for VOUT to droop to the lower trip point.

The last 0.1 to 0.3 mV of the output's settling stays in the window. Two measurements were
changed so that it shows in neither. The efficiency counts the output capacitor's change of
stored energy between the window's first and last rising edges of SW as delivered power, and
the ripple is the largest peak to peak within one switching period. Both apply to the former
deck's own waveforms too, which shows how much of each change is the measurement's.

The table gives every locked figure of the loop benches at typical and fast. The columns are
the former deck as it was measured, the former deck's waveforms with the new measurement, the
new deck on the same netlists (Magic's extraction of the former drawing, run with KLU, which
was later dropped, section 2.2), and the CI run named in section 1.1, on the merged extraction
of the redrawn core, with the trapezoidal rule in place of gear (design failures, section 2). The first three are runs of signoff sim on the circuits of commit 699f297.
The tolerances were 0.05 points of DC error, 0.2 points of efficiency, 1 % of frequency,
0.2 mV of ripple and 0.2 ns of dead time, between the second and third columns.

.. loop: begin

.. list-table::
   :header-rows: 1
   :widths: 14 22 16 16 16 16

   * - Case
     - Figure
     - Former deck
     - Former deck, new measurement
     - New deck
     - CI run
   * - typical, 5 mA
     - DC error (%)
     - 0.247
     - 0.247
     - 0.250
     - 0.222
   * - typical, 5 mA
     - Period spread (%)
     - 0.045
     - 0.045
     - 0.029
     - 0.024
   * - typical, 5 mA
     - Frequency (MHz)
     - 2.380
     - 2.380
     - 2.379
     - 2.460
   * - typical, 5 mA
     - Efficiency (%)
     - 48.25
     - 48.30
     - 46.97
     - 47.30
   * - typical, 30 mA
     - DC error (%)
     - 0.240
     - 0.240
     - 0.234
     - 0.206
   * - typical, 30 mA
     - Efficiency (%)
     - 83.23
     - 83.15
     - 83.10
     - 83.26
   * - typical, 30 mA
     - Dead time, rise (ns)
     - 2.68
     - 2.68
     - 2.68
     - 2.69
   * - typical, 30 mA
     - Dead time, fall (ns)
     - 2.71
     - 2.71
     - 2.71
     - 2.71
   * - typical, 30 mA
     - Controller current (uA)
     - 121.8
     - 121.8
     - 121.8
     - 121.3
   * - typical, 30 mA
     - Frequency (MHz)
     - 2.394
     - 2.394
     - 2.394
     - 2.473
   * - typical, 50 mA
     - DC error (%)
     - 0.231
     - 0.231
     - 0.219
     - 0.192
   * - typical, 50 mA
     - Ripple (mV)
     - 2.15
     - 1.97
     - 1.97
     - 1.87
   * - typical, 50 mA
     - Period spread (%)
     - 0.051
     - 0.051
     - 0.020
     - 0.054
   * - typical, 50 mA
     - Frequency (MHz)
     - 2.400
     - 2.400
     - 2.400
     - 2.481
   * - typical, 50 mA
     - Efficiency (%)
     - 87.32
     - 87.22
     - 87.21
     - 87.31
   * - fast, 5 mA
     - DC error (%)
     - 0.325
     - 0.325
     - 0.316
     - 0.278
   * - fast, 5 mA
     - Period spread (%)
     - 0.002
     - 0.002
     - 0.078
     - 0.045
   * - fast, 5 mA
     - Frequency (MHz)
     - 2.556
     - 2.556
     - 2.556
     - 2.639
   * - fast, 5 mA
     - Efficiency (%)
     - 44.39
     - 44.36
     - 42.94
     - 43.01
   * - fast, 30 mA
     - DC error (%)
     - 0.313
     - 0.313
     - 0.298
     - 0.261
   * - fast, 30 mA
     - Efficiency (%)
     - 81.07
     - 80.90
     - 80.88
     - 80.99
   * - fast, 30 mA
     - Dead time, rise (ns)
     - 3.03
     - 3.03
     - 3.03
     - 3.03
   * - fast, 30 mA
     - Dead time, fall (ns)
     - 3.15
     - 3.15
     - 3.15
     - 3.15
   * - fast, 30 mA
     - Controller current (uA)
     - 176.2
     - 176.2
     - 176.2
     - 175.6
   * - fast, 30 mA
     - Frequency (MHz)
     - 2.576
     - 2.576
     - 2.577
     - 2.662
   * - fast, 50 mA
     - DC error (%)
     - 0.300
     - 0.300
     - 0.282
     - 0.245
   * - fast, 50 mA
     - Ripple (mV)
     - 2.18
     - 1.88
     - 1.92
     - 1.83
   * - fast, 50 mA
     - Period spread (%)
     - 0.017
     - 0.017
     - 0.022
     - 0.016
   * - fast, 50 mA
     - Frequency (MHz)
     - 2.590
     - 2.590
     - 2.591
     - 2.676
   * - fast, 50 mA
     - Efficiency (%)
     - 85.72
     - 85.54
     - 85.55
     - 85.62

.. loop: end

Every figure of the second and third columns agrees within those tolerances. The ripple and
efficiency of the first column include the drift that the former deck left in its window, up to
0.3 mV and 0.18 points. The efficiency at 5 mA, which no row holds, is the most sensitive figure
to the last of the settling, because the converter's losses there hardly depend on its output,
and moved by up to 1.4 points between the decks. The last column differs from the others by the
redrawn comparator, whose shorter delay raises the frequency by about 17 % and lowers the DC
error and the ripple.

2.2 Startup deck
----------------

The startup deck is unchanged in what it simulates: its windows follow from the rows, and every
case keeps its 1 ns largest step, because 3 ns and 10 ns stopped on their timestep (design
failures, section 2). KLU, which solved the loop about a tenth faster, was tried and dropped
after it stopped one start-up case. Its cost falls with the merged core alone.

.. startup: begin

The table gives every startup case at typical and fast before (the former deck and netlists, signoff sim on the circuits of commit 699f297) and in the CI run of commit 623f9e9 on 2026-12-24 (bash .ci/run, signoff/cb_core.toml and signoff/cinder_buck.toml, 33.8 minutes on eight cores).

.. list-table::
   :header-rows: 1
   :widths: 30 10 15 15 15 15

   * - Case
     - Corner
     - il_peak_ma before
     - il_peak_ma CI
     - vout_highest_v before
     - vout_highest_v CI
   * - supply dip, 50 mA
     - typical
     - 161.9
     - 158.9
     - 1.2002
     - 1.2002
   * - supply ramp in 10 us
     - typical
     - 149.6
     - 145.2
     - 0.4413
     - 0.4403
   * - start from EN (inrush)
     - typical
     - 149.5
     - 145.2
     - 0.4999
     - 0.4975
   * - release into 0.6 V
     - typical
     - 153.4
     - 150.4
     - 0.9226
     - 0.9213
   * - release into 1.2 V
     - typical
     - 130.1
     - 127.3
     - 1.2000
     - 1.2000
   * - supply dip, 50 mA
     - fast
     - 212.1
     - no value
     - 1.2003
     - no value
   * - EN low for 10 us, 50 mA
     - fast
     - 189.7
     - 186.9
     - 1.2003
     - 1.2002
   * - supply ramp in 10 us
     - fast
     - 246.2
     - 244.8
     - 0.7406
     - 0.7413
   * - start from EN (inrush)
     - fast
     - 242.0
     - 239.2
     - 0.8328
     - 0.8311
   * - release into 0.6 V
     - fast
     - 205.7
     - 202.1
     - 1.0736
     - 1.0730
   * - release into 1.2 V
     - fast
     - 150.6
     - 147.5
     - 1.2040
     - 1.2034

.. startup: end

2.3 Merged extraction of the core
---------------------------------

`make layout` extracts the drawn core with `signoff extract` and merges the result with
`tools/merge_extracted.py`: parallel fingers become one instance with their widths and junction
areas summed, and shorted dummies are dropped. The resistor segments and every capacitor stay as
Magic extracted them, because Rr's body capacitance, spread along its segments, lags the ramp at
FB by about 11 ns, and merging the chains into one resistor each lost that lag (design failures,
section 2). signoff accepts the netlist because it matches the schematic and holds Magic's
capacitance. With the chains merged as well, the comparator bench gave the window within
0.001 mV and the delay within 0.2 ns of Magic's netlist at typical, and a 6 us loop transient
ran in 56 to 60 s against 100 to 120 s (signoff sim on the former drawing). With the fingers
merged alone a loop run of the new deck took about 130 s against about 195 s on Magic's netlist (with KLU),
six to eight runs sharing eight cores. The kit applies its length mismatch once an instance, so
a merged device draws it once for all its fingers, as the schematic's instance does, which is the
more pessimistic of the two for dc_error_mismatch.

2.4 Model loop
--------------

The model's own transistor loop at 30 mA only gives the frequency that model_fsw_agreement
compares, which settles within a few periods. It now settles 3 us and measures 5 us, with the
same REF lift as the loop deck.

.. model: begin

The model's own loop frequency and model_fsw_agreement before (15 us loop, the CI run of commit 3a859b6) and in the CI run of commit 623f9e9 on 2026-12-24 (bash .ci/run, signoff/cb_core.toml and signoff/cinder_buck.toml, 33.8 minutes on eight cores) (8 us loop), with the eff bench's frequency at 30 mA of the same run.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Model loop before (MHz)
     - Model loop now (MHz)
     - eff bench now (MHz)
     - Agreement now (%)
   * - typical
     - 2.394
     - 2.474
     - 2.473
     - 2.17
   * - slow
     - 2.214
     - 2.285
     - 2.286
     - 2.17
   * - fast
     - 2.576
     - 2.662
     - 2.662
     - 2.19

.. model: end

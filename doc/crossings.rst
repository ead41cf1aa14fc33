.. ----------------------------------------------------------------------------
.. crossings.rst   block benches at the crossings of the corners
.. ----------------------------------------------------------------------------

============================
CINDER-BUCK corner crossings
============================

1 Crossings
===========

The three sign-off corners pair slow process with low supply, cold and wcs passives, and fast
process with high supply, heat and bcs passives. The crossings below break those pairs, so that
a block which only works because its worst cases cancel shows it. Each block's shortest bench
ran once at each crossing, outside CI, with the core extracted from its drawn layout and the
other blocks on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 14 32

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
     - What it crosses
   * - slow_hot
     - ss
     - 3.0 V
     - 125 C
     - wcs
     - slow process hot
   * - fast_low_supply
     - ff
     - 3.0 V
     - 125 C
     - bcs
     - fast process and heat at the low supply
   * - typical_wcs
     - tt
     - 3.3 V
     - 27 C
     - wcs
     - passives against typical transistors
   * - typical_bcs
     - tt
     - 3.3 V
     - 27 C
     - bcs
     - passives against typical transistors
   * - fast_wcs
     - ff
     - 3.6 V
     - 125 C
     - wcs
     - fast transistors with slow passives
   * - slow_bcs
     - ss
     - 3.0 V
     - -40 C
     - bcs
     - slow transistors with fast passives

The benches are those of the blocks: bias (start-up of the bias, read through IBSS), comparator
(window and delay in the drawn core), core (trip points at VOUT), nonoverlap (dead times into
cb_power) and eff (the whole loop at 30 mA). The run was made by the following command on commit
2a89b42 on 2026-12-23, and took 12.1 minutes on 8 cores with nothing else running. Signoff noted
that an operating point of the core bench converged only by ngspice's transient fallback. That
point only sets where the slow sweep of VOUT starts, and the bench found both trip points at every
crossing.

::

   make crossings        # signoff run crossings/crossings.toml

2 Results
=========

The table gives each figure at each crossing, with the limit of the row that holds it in
signoff/cinder_buck.toml or signoff/cb_core.toml, from the run of commit 2a89b42 described above.
Figures of the bias bench are the EN case and the supply-ramp case. The comparator's loads have
changed since (section 3.2), and the comparator, core and eff benches were rerun at every
crossing on the new loads. Their figures are in section 3.2.

.. list-table::
   :header-rows: 1
   :widths: 20 12 11 11 11 11 11 11

   * - Figure
     - Limit
     - slow_hot
     - fast_low_supply
     - typical_wcs
     - typical_bcs
     - fast_wcs
     - slow_bcs
   * - bias start_us
     - at most 10 us
     - 0.50, 0.41
     - 0.33, 0.08
     - 0.53, 1.52
     - 0.43, 1.18
     - 0.25, 2.04
     - 0.60, 0.38
   * - comparator window_mv
     - 25 to 50 mV
     - 29.8
     - 30.5
     - 37.8
     - 45.0
     - 25.5
     - 48.0
   * - comparator delay_ns
     - at most 20 ns
     - **28.1**
     - **25.2**
     - **21.8**
     - 19.6
     - **28.6**
     - 15.4
   * - core midpoint_v
     - 1.182 to 1.218 V
     - 1.200
     - 1.200
     - 1.200
     - 1.200
     - 1.200
     - 1.200
   * - core window_mv
     - 50 to 100 mV
     - 56.0
     - 58.8
     - 71.8
     - 87.8
     - **47.6**
     - 93.8
   * - nonoverlap dead_rise_ns
     - 1 to 10 ns
     - 4.15
     - 3.69
     - 2.68
     - 2.68
     - 3.03
     - 2.65
   * - nonoverlap dead_fall_ns
     - 1 to 10 ns
     - 4.34
     - 3.76
     - 2.70
     - 2.70
     - 3.14
     - 2.53
   * - nonoverlap overlap_ns
     - 0 ns
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - eff vout_error_pct, 30 mA
     - at most 3 %
     - 0.14
     - 0.14
     - 0.23
     - 0.22
     - 0.32
     - 0.14
   * - eff efficiency_pct, 30 mA
     - at least 75 %
     - 80.2
     - 83.8
     - 81.7
     - 82.9
     - 80.9
     - 84.1
   * - eff dead times, 30 mA
     - 1 to 10 ns
     - 4.15, 4.35
     - 3.70, 3.78
     - 2.68, 2.70
     - 2.68, 2.71
     - 3.03, 3.15
     - 2.66, 2.53
   * - eff fsw_mhz, 30 mA
     - 1.5 to 3 MHz (stretch)
     - 2.04
     - 2.75
     - 1.87
     - 2.28
     - 2.38
     - 2.13

3 Misses
========

Two figures missed their rows at the crossings of section 2, and both were listed in
signoff/pending. The core's window at fast_wcs is mended by the loads of section 3.2. The
comparator's delay still misses at the fast corner and at three crossings.

3.1 Comparator delay
--------------------

The comparator's delay misses 20 ns at four crossings in section 2, up to 28.6 ns at fast_wcs.
It missed at the fast and typical sign-off corners as well (24.8 ns and 20.01 ns), and has its
own pending row with three recorded attempts. The converter still switches at 1.87 to 2.75 MHz
with the dead times and DC error above, so the delay costs frequency, not function. The loads of
section 3.2 shorten it at every sign-off corner, and the figures after that change are given
there.

3.2 Core window at fast_wcs
---------------------------

The core's window at VOUT was 47.6 mV at fast_wcs, against the 50 mV floor of the core row,
while the comparator's own window there was 25.5 mV at FB. The core bench sweeps VOUT at
0.5 mV/us, and the injection high-pass moves each trip point about 1.2 mV inward, so the core
window is close to twice the window at FB less 2.4 mV. Over the crossings the window at FB
spanned 25.5 to 48.0 mV, nearly the whole allowed range.

**Cause.** The rppd corner moves the window, through the preamplifier's output level and the
headroom that it leaves the latch stage. The cap corner does not move it. The comparator bench
was run on the extracted core of commit 918d873 at ff, 3.6 V and 125 C with each passive corner
on its own, from a scratch configuration under build/ that holds these corners:

::

   signoff sim build/window/split.toml comparator --corner CORNER -j 1

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Corner
     - res
     - cap
     - window_mv at FB
   * - fast
     - bcs
     - bcs
     - 32.24
   * - fast_res_wcs
     - wcs
     - bcs
     - 25.49
   * - fast_cap_wcs
     - bcs
     - wcs
     - 32.23
   * - fast_wcs
     - wcs
     - wcs
     - 25.53

A scratch copy of the comparator bench, ended after the slow triangle, also reads the
preamplifier's differential output at both trip points on the extracted core. Its difference
is the latch stage's own window, and that divided by the window at FB is the preamplifier gain.
The output level and the latch nodes were read at FB = REF. The table below gives these
figures at six corners. The command was the same, with the scratch bench in place of comparator.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 12 14 15 15

   * - Corner
     - Window at FB, mV
     - Latch window, mV
     - Gain
     - Output level, V
     - High latch node, V
     - latch_tail, V
   * - fast
     - 32.2
     - 66.9
     - 2.07
     - 0.386
     - 1.147
     - 1.319
   * - fast_wcs
     - 25.5
     - 51.6
     - 2.02
     - 0.345
     - 1.053
     - 1.205
   * - slow_hot
     - 29.8
     - 58.7
     - 1.97
     - 0.349
     - 1.182
     - 1.349
   * - typical
     - 41.1
     - 89.0
     - 2.17
     - 0.290
     - 1.091
     - 1.255
   * - slow
     - 40.6
     - 90.9
     - 2.24
     - 0.238
     - 1.082
     - 1.256
   * - slow_bcs
     - 48.0
     - 109.5
     - 2.28
     - 0.267
     - 1.142
     - 1.334

The gain moves by 2.5 % between fast and fast_wcs, so the constant-gm bias cancels the loads'
spread in the gain as intended. The latch window falls by 23 %. The conducting latch input has
its drain on the high latch node, only 0.15 to 0.19 V below latch_tail at every corner, so it
runs in triode and the latch window follows its headroom. latch_tail sits one source-gate
voltage above the preamplifier's output level, which is the bias current times the loads. The
beta multiplier's current falls as about R to the power -1.6 (6.86 to 5.02 uA in the reference
branch, from the voltage across its rppd), while the loads rise only as R, so the level falls
from 0.386 to 0.345 V.

Each rppd was then moved alone on the schematic at fast, by lengthening it by 286/234 in a
scratch copy of the cells, with a copy of the bench that presets the schematic's node names:

::

   signoff sim build/window/probe.toml probe_s --corner fast --schematic -j 1 -D cells=COPY

With the bias rppd at its wcs value and the loads at bcs the output level fell to 0.286 V and
the window at FB to 5.9 mV (latch window 8.1 mV). With the loads alone at wcs the level rose to
0.475 V and the window to 44.1 mV (latch window 105.4 mV, gain 2.39). Both at bcs gave 33.0 mV
and both at wcs 26.0 mV on the schematic. The two rppd pull the window in opposite directions,
and the bias resistor wins.

The shared 7 kohm resistor lifts the output level without changing the gain. On the schematic,
10.5 kohm gave 45.3 mV at fast_wcs and 50.6 mV at slow_bcs, and 14 kohm gave 54.4 and 51.7 mV.
The latch window levels off near 110 mV once it has headroom, 107 mV at fast_wcs and 116 mV at
slow_bcs with 14 kohm. The spread is therefore the headroom's, and a latch with headroom at
every corner needs about 1.45 times the gain to sit near 35 mV at FB. Wider latch diodes (3u)
cut the window at both ends (12.7 and 32.1 mV) and were not pursued.

**Attempt 1, kept.** The four load units go from 7.8 to 11.3 kohm (segments of 14.5 um in place
of 10 um, 22.6 kohm a side). Longer loads raise the output level and the gain by the same
factor, so the latch gains headroom where it lacked it, and the gain divides down its window
where it already had it. Loads of 1.3 times gave 31.1 and 38.6 mV at fast_wcs and slow_bcs in
the scratch bench on the schematic, and 1.45 times gave 31.5 and 35.1 mV. At typical the
schematic's output level is now 0.36 V and its gain 2.9.

The change was first run on the schematic, uncommitted on top of commit 918d873, with the
command above and the comparator and core benches in place of probe_s. The comparator bench
copy presets the schematic's node names. At typical_bcs the schematic without wiring on the
latch nodes stopped on its timestep at 36.4 us, as noted for the schematic in the design
failures (section 1.2), and the unchanged schematic ran there. With 26 fF of estimated wiring
on each latch node, as extracted, it gave 36.9 mV. Every other corner ran on the schematic as
it stands. The delays below are the schematic's, against the schematic before the change.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Window at FB, mV (before)
     - Delay, ns (before)
     - Core window, mV
   * - typical
     - 33.6 (41.2)
     - 10.86 (11.66)
     - 64.5
   * - slow
     - 29.7 (40.6)
     - 9.75 (9.55)
     - 55.3
   * - fast
     - 38.0 (33.0)
     - 13.07 (15.65)
     - 74.3
   * - fast_wcs
     - 31.5 (26.0)
     - 14.44 (17.30)
     - 59.9
   * - slow_bcs
     - 35.1 (48.0)
     - 8.19 (9.00)
     - 68.2
   * - slow_hot
     - 33.7
     - 14.37
     - 64.3
   * - fast_low_supply
     - 37.3
     - 12.74
     - 72.8
   * - typical_wcs
     - 31.0
     - 11.66
     - 58.3
   * - typical_bcs
     - 36.9
     - 14.00
     - 71.6

The loads were then drawn in the layout script, and the drawn core passed DRC, LVS, extraction
and both core rows (SIGNOFF PASS, uncommitted change on top of commit 918d873). The comparator
and core benches then ran on the extracted core at the crossings and the comparator bench at
the sign-off corners:

::

   signoff run signoff/cb_core.toml -j 2
   signoff sim crossings/crossings.toml comparator core -j 2
   signoff sim signoff/cinder_buck.toml comparator -j 2 --corner typical,slow,fast

The table below gives the extracted figures. Those before the change, in parentheses, are the
figures of section 2 and the design review's sign-off figures, on the circuits of commit
2a89b42, which differ from those of commit 918d873 only in comments.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Window at FB, mV
     - Delay, ns
     - Core window, mV
   * - typical
     - 33.6 (41.1)
     - 18.53 (20.01)
     - 64.4 (79.2)
   * - slow
     - 29.8 (40.6)
     - 17.15 (17.65)
     - 55.4 (77.1)
   * - fast
     - 37.8 (32.2)
     - **21.05** (24.81)
     - 73.6 (62.4)
   * - slow_hot
     - 33.6 (29.8)
     - **24.21** (28.1)
     - 63.9 (56.0)
   * - fast_low_supply
     - 37.0 (30.5)
     - **21.02** (25.2)
     - 72.1 (58.8)
   * - typical_wcs
     - 31.0 (37.8)
     - 19.62 (21.8)
     - 58.3 (71.8)
   * - typical_bcs
     - 36.8 (45.0)
     - 17.53 (19.6)
     - 71.5 (87.8)
   * - fast_wcs
     - 31.4 (25.5)
     - **23.72** (28.6)
     - 59.5 (47.6)
   * - slow_bcs
     - 35.2 (48.0)
     - 15.63 (15.4)
     - 68.2 (93.8)

The window at FB now spans 29.8 to 37.8 mV over the sign-off corners and crossings, against
25.5 to 48.0 mV before, and the core window 55.4 to 73.6 mV. The widest window is now at the
hot corners and the narrowest at slow, cold and wcs, where the latch still lacks some headroom.
The window with SS at 0.1 V is 30.2 to 45.3 mV, widest at fast (45.3 against 37.8 mV at
0.6 V), where the input pair has the least room under the higher output level. The delay meets
20 ns at typical and falls at every sign-off corner. It still misses at fast and at three
crossings. The random offset was not rerun.

The whole loop at 30 mA (eff, on the extracted core, the same uncommitted change) met every row
of that bench at slow and fast. It switched at 2.21 and 2.58 MHz with 84.6 and 81.1 %
efficiency, 0.16 and 0.31 % DC error, and 93 and 176 uA in the controller. The command was:

::

   signoff sim signoff/cinder_buck.toml eff -j 2 --corner slow,fast

The whole loop at 30 mA (eff) was then run at the six crossings on the circuits of commit
31f0594, which carries the new loads, one run a crossing:

::

   signoff sim crossings/crossings.toml eff --corner CROSSING -j 1

Every figure of the bench met its row, as the table below gives. The bias and non-overlap
benches were not rerun, because the change lies in the comparator's loads and those blocks
contain no part of it.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Crossing
     - vout_error_pct
     - efficiency_pct
     - fsw_mhz
     - ripple_mv
     - dead_rise_ns
     - dead_fall_ns
   * - slow_hot
     - 0.14
     - 79.5
     - 1.90
     - 2.84
     - 4.15
     - 4.35
   * - fast_low_supply
     - 0.14
     - 83.3
     - 2.46
     - 1.97
     - 3.70
     - 3.77
   * - typical_wcs
     - 0.24
     - 82.8
     - 2.17
     - 2.43
     - 2.68
     - 2.71
   * - typical_bcs
     - 0.24
     - 83.6
     - 2.66
     - 1.84
     - 2.69
     - 2.72
   * - fast_wcs
     - 0.32
     - 80.2
     - 2.12
     - 2.62
     - 3.03
     - 3.14
   * - slow_bcs
     - 0.16
     - 85.3
     - 2.71
     - 1.66
     - 2.66
     - 2.55

No overlap was seen at any crossing.

4 Rerun on the redrawn core
===========================

make crossings was run whole on the circuits of commit 623f9e9 (the redrawn latch row with its
gate capacitors, the merged core netlist, the two-pass loop deck and the trapezoidal rule), on
2026-12-24, with other work sharing the machine. The command was the one of section 1. The
table gives the worst figure of each row at each crossing, both cases where a bench has two
(bias_startup after EN and after a supply ramp), read from the run's values.csv.

.. list-table::
   :header-rows: 1
   :widths: 22 16 10 10 10 10 10 10

   * - Row
     - Limit
     - slow_hot
     - fast_low_supply
     - typical_wcs
     - typical_bcs
     - fast_wcs
     - slow_bcs
   * - bias_startup
     - at most 10 us
     - 38.94
     - 38.92
     - 1.517
     - 1.204
     - 2.082
     - 0.5277
   * - comparator_window
     - 25 to 50 mV
     - 33.5
     - 36.89
     - 30.88
     - 36.6
     - 31.27
     - 35.09
   * - comparator_delay
     - at most 20 ns
     - 21.04
     - 19.62
     - 17.5
     - 16.13
     - 20.79
     - 13.33
   * - core_midpoint
     - 1.182 to 1.218 V
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
   * - core_window
     - 50 to 100 mV
     - 63.85
     - 72.09
     - 58.26
     - 71.45
     - 59.42
     - 68.17
   * - nonoverlap_dead_rise
     - 1 to 10 ns
     - 4.15
     - 3.692
     - 2.683
     - 2.683
     - 3.027
     - 2.657
   * - nonoverlap_dead_fall
     - 1 to 10 ns
     - 4.343
     - 3.766
     - 2.708
     - 2.707
     - 3.146
     - 2.534


The loop bench gave the following at 30 mA.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - eff at 30 mA
     - slow_hot
     - fast_low_supply
     - typical_wcs
     - typical_bcs
     - fast_wcs
     - slow_bcs
   * - DC error (%)
     - no figure
     - 0.103
     - 0.208
     - 0.200
     - 0.277
     - 0.131
   * - Efficiency (%)
     - no figure
     - 83.26
     - 82.90
     - 83.50
     - 80.34
     - 85.24
   * - Frequency (MHz)
     - no figure
     - 2.528
     - 2.250
     - 2.746
     - 2.202
     - 2.791
   * - Dead time, rise (ns)
     - no figure
     - 3.70
     - 2.68
     - 2.69
     - 3.03
     - 2.66
   * - Dead time, fall (ns)
     - no figure
     - 3.77
     - 2.71
     - 2.71
     - 3.15
     - 2.55

Three crossings miss, and are listed in signoff/pending.

- bias_startup at slow_hot and fast_low_supply (125 C and 3.0 V): 38.9 us after EN against
  10 us, while the start after a supply ramp takes 0.44 and 0.08 us. The same bench at the same
  crossings gave 0.50 and 0.33 us on the merged netlist whose resistor chains were merged too,
  so the start-up leg is marginal at 125 C and the cause is not settled.
- comparator_delay at slow_hot (21.04 ns) and fast_wcs (20.79 ns) against 20 ns, with the latch
  nodes' gate capacitors. It is met at the three sign-off corners (19.53 ns at fast).
- The loop at slow_hot gave no figure: its first pass did not reach six rising edges of SW in
  2.4 us, so the second pass had no level to start from.

.. ----------------------------------------------------------------------------
.. crossings.rst   block benches at the crossings of the corners
.. ----------------------------------------------------------------------------

==========================
CINDER-BUCK corner crossings
==========================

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
signoff/cinder_buck.toml or signoff/cb_core.toml. Figures of the bias bench are the EN case and
the supply-ramp case.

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

Two figures miss their rows at the crossings, and both are listed in signoff/pending.

The comparator's delay misses 20 ns at four crossings, up to 28.6 ns at fast_wcs. It misses at
the fast and typical sign-off corners as well (24.8 ns and 20.01 ns), and has its own pending
row with three recorded attempts. The converter still switches at 1.87 to 2.75 MHz with the
dead times and DC error above, so the delay costs frequency, not function.

The core's window at VOUT is 47.6 mV at fast_wcs, against the 50 mV floor of the core row.
The comparator's own window there is 25.5 mV at FB, which meets its 25 mV floor. At each
process corner the window at FB is smaller with the wcs passives than with the bcs ones: 37.8
against 45.0 mV at typical, 40.6 against 48.0 mV at slow (the sign-off slow corner against
slow_bcs) and 25.5 against 32.2 mV at fast (fast_wcs against the sign-off fast corner). Why the
passives move it has not been established by a run: the rppd loads set the preamplifier's gain,
but the beta multiplier's current, set by rppd too, should cancel much of that by hand
estimate, and the latch's own hysteresis follows its current. The core bench sweeps VOUT at
0.5 mV/us, and the injection high-pass moves each trip point about 1.2 mV inward, so the static
window there is close to 50 mV. Over the crossings the window spans 25.5 to 48.0 mV at FB,
nearly the whole allowed range, so it cannot be moved up without crossing 50 mV at slow_bcs. It
is kept as a listed miss (crossing_fast_wcs_window) in signoff/pending, because the crossings run
outside CI and signoff/cb_core.toml holds the lock's three corners. No attempt to mend it has
been recorded yet.

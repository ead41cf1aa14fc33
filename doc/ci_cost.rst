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
     - The core is simulated as 75 MOS and 13 resistors, with all of Magic's capacitance,
       in place of 179 MOS and 126 resistor segments, about 1.8 times faster (section 2.3).
   * - Model loop of 8 us
     - The model's own transistor loop, which only gives its frequency, runs 8 us in place of
       15 us (section 2.4).

1.1 The CI run
--------------

.. cost: begin
.. cost: end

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
of the redrawn core. The first three are runs of signoff sim on the circuits of commit 699f297.
The tolerances were 0.05 points of DC error, 0.2 points of efficiency, 1 % of frequency,
0.2 mV of ripple and 0.2 ns of dead time, between the second and third columns.

.. loop: begin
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
.. startup: end

2.3 Merged extraction of the core
---------------------------------

`make layout` extracts the drawn core with `signoff extract` and merges the result with
`tools/merge_extracted.py`: parallel fingers become one instance with their widths and junction
areas summed, chains of resistor segments become one resistor with their contacts, shorted
dummies are dropped, and every capacitor is kept, split half and half where an inner node of a
chain goes. signoff accepts it because it matches the schematic and holds Magic's capacitance.
On the former drawing at typical it gave the comparator's window as 33.633 mV against 33.634 mV
and its delay as 18.71 ns against 18.53 ns, the bias's IBSS exactly as before (50.151 nA), and
a 6 us loop transient in 56 to 60 s against 100 to 120 s (signoff sim of the comparator, bias
and eff benches at typical, with and without the merged netlist). The kit applies its length
mismatch once an instance, so a merged device draws it once for all its fingers, as the
schematic's instance does, which is the more pessimistic of the two for dc_error_mismatch.

2.4 Model loop
--------------

The model's own transistor loop at 30 mA only gives the frequency that model_fsw_agreement
compares, which settles within a few periods. It now settles 3 us and measures 5 us, with the
same REF lift as the loop deck.

.. model: begin
.. model: end

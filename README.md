# CINDER-BUCK

CINDER-BUCK is a hysteretic synchronous step-down converter macro on IHP SG13G2. It turns a 3.0 to
3.6 V rail into a 1.2 V core supply for 5 to 50 mA, with an off-chip 2.2 uH inductor and 4.7 uF
capacitor, for a sensor-node chip that sleeps most of the time and must bring its core rail up
quickly. Every device is sg13_hv, in hand-written SPICE.

## 1 Design

A continuous-time comparator with built-in hysteresis compares the divided output with a 0.6 V
reference and drives the power switches directly, so the converter has no clock, no error amplifier
and no compensation network. An RC network from the switch node (Rr, Cr) injects a ramp through Cc
into the feedback node, in phase with the inductor current, because the ceramic output capacitor
gives almost no ripple of its own. Soft-start works on the reference side of the comparator, which
sees the lower of REF and SS. A cross-coupled NAND latch on the sensed switch gates sets the dead
times, and a low-side enable latch keeps MN off after every release until the first high-side pulse.
While EN or BIASOK is low, SS is first discharged and then follows FB, so a release into a
pre-charged output starts where the output is, and a brown-out restarts from 0 V.

The blocks are connected as follows.

```
             VDDA                                                        VDDP
               |                                                           |
        +------+------+  IBCMP  +---------------+  CMP  +---------------+  GP  +----------+
   EN --| cb_bias     |-------->| cb_comparator |------>| cb_nonoverlap |----->| cb_power |-- SW --+
        | beta mult., |         |  FB  REF  SS  |       | NAND latch,   |  GN  | MP, MN   |        |
        | start-up,   |         +--^----^----^--+   +-->| tapers, LS en.|----->|          |      2.2 uH
        | supply mon. |            |    |    |      |   +---------------+      +----+-----+        |
        +--+------+---+            |  VREF   |      |                             |             VOUT
           |      |  BIASOK -------+---------+------+                            PGND            |
           |      |                |         |                                                 4.7 uF
           |      |        +-------+------+  | SS  +--------------+                              |
           |      |        | cb_divider   |  +-----| cb_softstart |<-- EN, BIASOK               GND
           |      |        | Rtop, Rbot   |        | IBSS into    |
           |      |        | Rr, Cr, Cc   |        | cap_cmim     |
           |      |        +--^-------^---+        +------^-------+
           |      |          VOUT     SW                  |
           |      +-------------------- IBSS -------------+
          AGND
   cb_core (drawn, DRC and LVS clean) = cb_bias + cb_divider + cb_comparator
```

## 2 Results

The table gives every locked row of the specification with its limit and its figure at each
corner. Typical is tt, 3.3 V, 27 C; slow is ss, 3.0 V, -40 C with the wcs passives; fast is ff,
3.6 V, 125 C with the bcs passives. Each figure is the worst over the row's loads at that corner,
and dc_error_mismatch is the worst of ten fixed-seed mismatch samples at typical. Every row is
simulated with the core extracted from its drawn layout (capacitance only, its parallel fingers
merged), and the soft-start, the non-overlap generator and the power switches on the schematic. startup_time and
model_fsw_agreement are the model's rows (section 8): the first is the model's start-up time,
and the second compares the model's switching frequency with a transistor loop at 30 mA that
the model bench runs itself. The tables are written by `tools/results_table.py`
(`make table RUN=...`) from the run they name, and are not edited by hand. The design review's own rows and their figures are in `doc/design_review.rst`.

<!-- results: begin -->
Figures from the CI run (`bash .ci/run`, which runs `make check`) of commit 623f9e9 on 2026-12-24, with the core (bias, divider, comparator) extracted from its drawn layout, its parallel fingers merged, and the other blocks on the schematic.

| Row | Limit | Typical | Slow | Fast | Source | Met |
|---|---|---|---|---|---|---|
| regulation_typical | at most 3 % | 0.2056 | not run | not run | transistors, extracted core | yes |
| regulation | at most 3 % | 0.2056 | 0.1373 | 0.2606 | transistors, extracted core | yes |
| dc_error | at most 3 % | 0.2221 | 0.1514 | 0.2778 | transistors, extracted core | yes |
| dc_error_mismatch | at most 3 % | 1.233 | not run | not run | transistors, extracted core | yes |
| ripple | at most 40 mV | 1.873 | 1.985 | 1.833 | transistors, extracted core | yes |
| efficiency | at least 75 % | 83.26 | 84.63 | 80.99 | transistors, extracted core | yes |
| dead_time_rise | at least 1 and at most 10 ns | 2.686 | 2.658 | 3.033 | transistors, extracted core | yes |
| dead_time_fall | at least 1 and at most 10 ns | 2.714 | 2.538 | 3.153 | transistors, extracted core | yes |
| inrush_peak | at most 300 mA | 145.2 | 144.5 | 239.2 | transistors, extracted core | yes |
| startup_time | at most 400 us | 156.6 | 213.8 | 102.3 | model | yes |
| shutdown_current | at most 5 uA | not run | not run | 0.6546 | transistors, extracted core | yes |
| quiescent_current | at most 200 uA | 121.3 | not run | not run | transistors, extracted core | yes |
| model_fsw_agreement | at most 20 % | 2.171 | 2.165 | 2.188 | model | yes |
| switching_regularity | at most 20 % | 0.05445 | 0.05299 | 0.04513 | transistors, extracted core | yes |
| bias_startup | at most 10 us | 1.5 | 0.928 | 1.702 | transistors, extracted core | yes |
| fsw_range | at least 1.5 and at most 3 MHz | 2.481 | 2.287 | 2.676 | transistors, extracted core | stretch, yes |
| fsw_range_30ma | at least 1.5 and at most 3 MHz | 2.473 | 2.286 | 2.662 | transistors, extracted core | stretch, yes |
| efficiency_typical | at least 80 % | 83.26 | not run | not run | transistors, extracted core | stretch, yes |
<!-- results: end -->

The drawn core alone (`signoff/cb_core.toml`) passes the kit's DRC and LVS, and holds the core
bench's two rows: the midpoint of its trip points at VOUT within 1.2 V +- 1.5 % and the window
between them 50 to 100 mV.

<!-- core: begin -->
Figures from the CI run (`bash .ci/run`, which runs `make check`) of commit 623f9e9 on 2026-12-24, on the core extracted from its drawn layout.

| Row | Limit | Typical | Slow | Fast | Source | Met |
|---|---|---|---|---|---|---|
| core_midpoint | at least 1.182 and at most 1.218 V | 1.2 | 1.2 | 1.2 | extracted | yes |
| core_window | at least 50 and at most 100 mV | 64.38 | 55.34 | 73.57 | extracted | yes |
<!-- core: end -->

Each block's shortest bench was also run at the crossings of the corners (slow process hot, fast
process at 3.0 V, the wcs and bcs passives against the other process corners), outside CI, and
`doc/crossings.rst` gives every figure with the run that made it. Rows not yet met, and parts not
yet built, are listed with their reasons in `signoff/pending`, which `make check` prints.

## 3 Use

Two commands do all the work on a machine that has the tools of section 4.

| Command | What it does |
|---|---|
| `make sim` | Draws the core, then runs the whole converter at the typical corner and 30 mA (the eff bench) and prints its figures |
| `make check` | Runs the unit tests (the measurement code, the model, the layout tables, the tables and curves), draws the core, then runs `signoff run` whole on `signoff/cb_core.toml` and `signoff/cinder_buck.toml`, prints `signoff/pending`, prints the model's figures beside the loop benches' (`tools/model_agreement.py`), and prints the CPU time of each bench and corner from signoff's logs (`tools/cpu_time.py`) |

`make check` fails unless the last line of each sign-off is SIGNOFF PASS or SIGNOFF OPEN and the
model's comparison found every figure it reads. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

Other targets are run by hand, outside CI.

| Command | What it does |
|---|---|
| `make layout` | Writes `build/gds/cb_core.gds` from `layout/cb_core.py`, its extraction `build/extracted/cb_core.spice` and the merged `build/extracted/cb_core.merged.spice` (all generated, never committed) |
| `make crossings` | Runs each block's shortest bench at the crossings of the corners (`crossings/crossings.toml`), recorded in `doc/crossings.rst` |
| `make picture` | Writes `doc/cb_core.png`, the drawn core, with `tools/core_picture.py` |
| `make table RUN=...` | Writes the table of section 2 from the last `make check` |
| `make curves MODEL_RUN=... SIGNOFF_RUN=...` | Runs the datasheet's curve benches at typical (`curves/curves.toml`) and draws the PNGs in `doc/` with `tools/curves.py` |

## 4 Tools

The project needs these tools, none of which it installs itself except the Python packages and
make (`.ci/run` installs those).

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS and extraction of the drawn core, the benches at the three corners, each figure held to the locked limits, and the planted faults |
| ngspice 45 with the kit's OSDI models | Every simulation |
| KLayout 0.30 | Draws the core with the kit's PCells (`make layout`) |
| IHP SG13G2 kit under `PDK_ROOT` | Device models of sg13_hv MOS, rhigh, rppd and cap_cmim, and the KLayout PCells (SG13_dev) |
| Python 3 with NumPy, SciPy and matplotlib | `benches/measure.py`, the model, the curves and the tests |

## 5 Blocks

Each block is one subcircuit in `cells/`, with the ports below in this order.

| Block | Ports | Contents |
|---|---|---|
| cb_bias | VDDA AGND EN IBCMP IBSS BIASOK | Beta multiplier on rppd, 5 uA reference, start-up leg, supply monitor, BIASOK |
| cb_divider | VOUT SW FB AGND | 600 kohm + 600 kohm rhigh divider, Rr (rppd), Cr and Cc (cap_cmim) |
| cb_comparator | VDDA AGND EN FB REF SS IBCMP CMP | PMOS input pair (4 + 4 units in a common centroid) with SS clamp into rppd loads of 22.6 kohm a side (gain about 3), latch stage with a cross-coupled positive-feedback pair on its own tail and 14 fF gate capacitors on its nodes, output inverters |
| cb_softstart | VDDA AGND EN BIASOK IBSS FB SS | 52 nA into 11.4 pF (two cap_cmim units), held by a discharge at the start of a hold and through a brown-out, then by following FB |
| cb_nonoverlap | VDDP PGND EN BIASOK CMP GP GN | NAND latch on the sensed gates, tapered drivers, low-side enable latch |
| cb_power | VDDP PGND SW GP GN | MP 6 mm at L = 0.5 um, MN 3 mm at L = 0.6 um |
| cb_core | VDDA AGND EN VOUT SW REF SS IBSS BIASOK CMP FB | cb_bias, cb_divider and cb_comparator, drawn by `layout/cb_core.py` |
| cinder_buck | VDDA VDDP AGND PGND EN VREF VOUT SW | The macro |

## 6 Testbenches

Every bench includes `benches/board.inc`, the board: the supply feeds VDDP through 50 mohm with
10 uF and VDDA through 10 ohm with 100 nF, VREF is 0.6 V through 10 kohm, EN has a 10 ns edge
through 1 kohm, and the inductor (0.1 ohm DCR, 829 ohm across it for the AC loss) and the output
capacitor (10 mohm ESR) feed a resistive load.

The loop benches run in two passes, because the output level reaches the comparator's threshold
only through Cc, Cr and the divider, with a time constant near 11 us. The first pass starts with
VOUT at 1.2 V, SW and node A at VOUT plus the DCR's drop and SS preset, runs 2.4 us, and takes
the mean of FB over three whole periods. The second starts with VOUT at that mean over the
divider's ratio, settles for 4 us and measures over the next 5.5 us, which holds at least 11
whole periods down to 2 MHz. The efficiency counts the output capacitor's change of stored
energy over the window as delivered power, and the ripple is the largest peak to peak within one
period, so that the last 0.1 to 0.3 mV of settling of the DC level shows in neither. Every
transient keeps a 1 ns largest step and ngspice's default solver, and integrates with the
trapezoidal rule (design failures, section 2).
The deck changes and their figures before and after are in `doc/ci_cost.rst`.

Every bench that holds the core instantiates cb_core, which signoff replaces with the netlist
extracted from the drawn layout (capacitance only). `make layout` writes that netlist with
`signoff extract` and merges it with `tools/merge_extracted.py` (generated in build/, never
committed): parallel fingers become one instance, shorted dummies are dropped, and the resistor
segments and every capacitor are kept as Magic extracted them, which signoff accepts because it
matches the schematic. The merged core cuts a loop run's cost by about a third (section 2 of
`doc/ci_cost.rst`). The internal nets that a bench presets carry
the extracted names (for example `xcore.xdivider_a`), so these benches run on the extracted core
only.

| Bench | Deck | Figures |
|---|---|---|
| reg, eff | `benches/loop.sp` with `benches/measure.py loop` | vout_error_pct, ripple_mv, fsw_mhz, period_spread_pct, efficiency_pct, iq_controller_ua, dead_rise_ns, dead_fall_ns, fb_ramp_mv, ss_ref_v, SW extremes, switch gate-source maxima |
| startup | `benches/startup.sp` | il_peak_ma, vout_droop_mv, vout_highest_v in a window after a release, first_pulse_us (the first high-side pulse after it), ss_fb_release_mv (SS less FB as BIASOK returns) |
| shutdown | `benches/shutdown.sp` | ivdd_ua, from a transient with EN low |
| bias | `benches/bias.sp` | start_us after EN and after a supply ramp, from the core's IBSS current into the soft-start capacitor, and ss_rate_mv_us on that capacitor |
| comparator | `benches/comparator.sp` | window_mv, window_low_cm_mv (against SS at 0.1 V), centre_mv, delay_ns, with FB driven at the core's port through 1 kohm |
| core | `benches/core.sp` | trip points at VOUT, their midpoint and the window, VOUT swept at 0.5 mV/us with SW held at VOUT (`signoff/cb_core.toml`) |
| nonoverlap | `benches/nonoverlap.sp` with `benches/measure.py switching` | dead times and overlap into cb_power and a real SW node |
| leakage | `benches/leakage.sp` | MP off-current per um at L = 0.5, 0.6, 0.8 and 1.0 um |
| model | `python3 model/bench.py`, decks in `model/decks/` | settle_us, fsw_error_pct, the model's figures (model_*), its own loop's frequency (loop_fsw_mhz) and the block parameters (block_*) |

Each dead-time figure is the smallest dead time of that edge over the window, unless the largest
exceeds 10 ns, in which case it is the largest. The design review and its covering runs are in
`doc/design_review.rst`, and the failures met on the way in `doc/failures.rst`.

## 7 Layout

The core (cb_bias, cb_divider and cb_comparator) is drawn by `layout/cb_core.py` with the kit's
PCells. Devices stand in rows, and each net has one fixed Metal2 track in the channel above its
row (`layout/rows.py`), so the drawing follows from the tables in the script, with no router. The
comparator's latch stage and its output conversion stand in one compact row, whose tracks span
only the devices they join, because the wiring of those nodes set most of the extracted delay. The
comparator sits farthest from SW, which enters the divider at the core's right edge, and a ptap
ring on AGND surrounds the core. The matching that the DC error needs is drawn as follows.

| Devices | Arrangement |
|---|---|
| Preamplifier pair, 4 + 4 units | common centroid, ABBA over BAAB, with the SS units and their dummies in the same rows and a dummy at each end |
| Latch PMOS pair, cross-coupled NMOS pair | each ABBA with dummies, in one compact row with the output conversion beside the preamplifier's outputs |
| Preamplifier loads | interleaved, the shared resistor beside them |
| Divider, 8 + 8 rhigh units | interleaved in the schematic's order, a dummy at each end |
| Cr and Cc | cap_cmim arrays beside the divider, their top plates on node A and FB, away from SW |

`tests/test_layout.py` holds the centroid order, because a swapped unit keeps every net and so
passes LVS. The picture below is written by `make picture` (`tools/core_picture.py`) from the
layout that `make layout` draws.

![cb_core, drawn](doc/cb_core.png)


## 8 Model

`model/equations.py` holds the converter as one linear circuit for each state of the switches,
with the power stage, the board's inductor and capacitor, and the ripple-injection network, and
solves its periodic steady state exactly for the on-time and off-time at which FB meets the
comparator's trip points one loop delay before each switch edge. It gives the switching
frequency, ripple, output level and its systematic DC-error budget, the loss breakdown, and the
start-up time, with the hand-over from SS to REF worked out from the measured shift of the
threshold with SS at REF. The model bench (`model/bench.py`) measures every parameter at the
corner through the same netlists as the other benches, the core as extracted, prints the
model's figures under `model_*`, and runs the transistor loop at 30 mA for 8 us for its own
comparison of the switching frequency. Comparator noise is an estimate from .noise and is printed as one. The
planted soft-start fault (a capacitor ten times its size) fails startup_time at every corner, so
the model is seen to take its slope from the soft-start's own simulation. `doc/datasheet.rst`
gives the model's tables at each corner and its agreement with the loop benches.

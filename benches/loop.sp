* loop bench: the converter regulating from its preset
* ----------------------------------------------------------------------------
* loop.sp   loop bench, regulating from its preset
* ----------------------------------------------------------------------------

* The window opens 4 us after the second pass starts (its post-processing is told the same),
* and 5.5 us hold at least 11 whole periods down to 2 MHz.
.param iload=0.03 first=2.4u settle=4u span=5.5u step=1n
.param vout_start=1.2 stop={first}
.csparam settle={settle}
.csparam span={span}
.csparam vdd_level={vdd}
.param en_start=1 en_end=1 en_at=0.1u
.param sup_start=1 sup_ramp=1n
.param dip_at=1 dip_edge=1u dip_width=20u dip_level=1.2

.include benches/board.inc
.include cells/cb_softstart.spice
.include cells/cb_nonoverlap.spice
.include cells/cb_power.spice
.include cells/cb_core.spice
.include cells/cinder_buck.spice

XDUT vdda vddp 0 0 en vref vout sw cinder_buck

* ------------------------------------------------------------ preset
* VOUT starts at vout_start, and SW and node A at VOUT plus the DCR's drop, their means,
* which also starts the inductor at the load current.
.ic v(vout)={vout_start} v(sw)={vout_start+0.1*iload} v(xdut.xcore.xdivider_a)={vout_start+0.1*iload}
.ic v(xdut.ss)={vdd-0.5}
.include benches/bias_nodeset.inc

* The comparator is bistable inside its window, so with FB at its centre the operating point
* could leave the high side off, and the first pulse came only once VOUT had drooped to the
* lower trip point (3.5 us later at slow_hot, 30 mA). REF is lifted 40 mV from 2 to 30 ns,
* which turns the high side on if it was off, and changes nothing if it was on.
.param ref_kick=0.04

.save v(vout) v(sw) v(xdut.gp) v(xdut.gn) v(vddp) v(vdda) v(vref) v(xdut.ss) v(xdut.fb)
.save i(vpina) i(vpinp) i(vsenseo)
.tran {step} {stop}

.control
* ------------------------------------------------------------ first pass
* The comparator holds the mean of FB within a few periods, but VOUT follows it only
* through Cc, Cr and the divider, with a time constant near 11 us. The first pass gives
* the level that the output settles to, mean FB / ratio, with the divider's ratio from
* the operating point, and the second starts from that level.
run
let half = vdd_level / 2
meas tran fb_from when v(sw)=$&half rise=3
meas tran fb_to   when v(sw)=$&half rise=6
meas tran fb_mean avg v(xdut.fb) from=$&fb_from to=$&fb_to
let ratio = v(xdut.fb)[0] / v(vout)[0]
let level = fb_mean / ratio
echo "preset_vout_v = $&level"

* ------------------------------------------------------------ second pass
alterparam vout_start = $&level
let stop_second = settle + span
alterparam stop = $&stop_second
reset
run
let gp = v(xdut.gp)
let gn = v(xdut.gn)
let ss = v(xdut.ss)
let fb = v(xdut.fb)
let ivdda = i(vpina)
let ivddp = i(vpinp)
let iout = i(vsenseo)
set wr_singlescale
set wr_vecnames
wrdata waves.dat vout sw gp gn vddp vdda ivdda ivddp iout fb ss vref
.endc

.end

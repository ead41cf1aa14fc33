converter regulating from its preset, for the model's comparison
* ----------------------------------------------------------------------------
* loop.sp   short loop transient at the model's load
* ----------------------------------------------------------------------------

.include header.spice
.include params.inc
.param en_start=1 en_end=1 en_at=0.1u
.param sup_start=1 sup_ramp=1n
.param dip_at=1 dip_edge=1u dip_width=20u dip_level=1.2

.include cells.spice
.include benches/board.inc
.include cells/cinder_buck.spice

XDUT vdda vddp 0 0 en vref vout sw cinder_buck

* VOUT starts at the model's mean, and node A at VOUT plus the DCR's drop (the switch node's
* mean). A preset a few mV off settles only through Cc into the divider (tau_c 2.4 us) and Rr Cr
* (6.5 us), and the output capacitor's charge then shows in the efficiency.
.ic v(vout)={vout_start} v(sw)={vout_start} v(xdut.xcore.xdivider_a)={vout_start+0.1*iload} v(xdut.ss)={vdd-0.5}
.include benches/bias_nodeset.inc

* REF is lifted 40 mV from 2 to 30 ns, so that the comparator, bistable inside its window,
* starts with the high side on rather than waiting for VOUT to droop.
.param ref_kick=0.04

.save v(vout) v(sw) v(xdut.gp) v(xdut.gn) v(vddp) v(vdda) v(vref) v(xdut.ss) v(xdut.fb)
.save i(vpina) i(vpinp) i(vsenseo)
.tran {step} {settle+span}

.control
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

* loop bench: the converter regulating from its steady state
* ----------------------------------------------------------------------------
* loop.sp   loop bench, regulating from its preset
* ----------------------------------------------------------------------------

* 15 us holds at least 20 whole periods down to 1.45 MHz, below the slow corner's 1.6 MHz
.param iload=0.03 settle=20u span=15u step=1n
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

* start in regulation
.ic v(vout)=1.2 v(sw)=1.2 v(xdut.xcore.xdivider_a)=1.2 v(xdut.ss)={vdd-0.5}
.include benches/bias_nodeset.inc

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

* steady curves: the converter regulating at 30 mA
* ----------------------------------------------------------------------------
* steady.sp   switching waveforms in regulation at 30 mA
* ----------------------------------------------------------------------------

.param iload=0.03 settle=20u span=4u step=1n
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
.ic v(vout)=1.2 v(sw)=1.2 v(xdut.xcore.xdivider_a)=1.2 v(xdut.ss)={vdd-0.5}
.include benches/bias_nodeset.inc

* ------------------------------------------------------------ run
.save v(vout) v(sw) v(xdut.fb) v(vddp) i(vsensel)
.tran {step} {settle+span} {settle}

.control
run
let fb = v(xdut.fb)
let il = i(vsensel)
set wr_singlescale
set wr_vecnames
wrdata waves.dat vout sw il fb vddp
.endc

.end

* shutdown bench: supply current with EN low and VOUT discharged
* ----------------------------------------------------------------------------
* shutdown.sp   supply current with EN low
* ----------------------------------------------------------------------------

.param iload=0.01
.param en_start=0 en_end=0 en_at=1u
.param sup_start=1 sup_ramp=1n
.param dip_at=1 dip_edge=1u dip_width=20u dip_level=1.2

.include benches/board.inc
.include cells/cb_softstart.spice
.include cells/cb_nonoverlap.spice
.include cells/cb_power.spice
.include cells/cb_core.spice
.include cells/cinder_buck.spice

XDUT vdda vddp 0 0 en vref vout sw cinder_buck

.ic v(vout)=0 v(xdut.xcore.xdivider_a)=0 v(xdut.ss)=0

.save i(vpina) i(vpinp)
.tran 20n 40u

* taken from a transient, after the nodes have settled
.meas tran ivdda_mean avg i(vpina) from=20u to=40u
.meas tran ivddp_mean avg i(vpinp) from=20u to=40u
.meas tran ivdd_ua param='1e6*(ivdda_mean + ivddp_mean)'

.end

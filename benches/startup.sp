* startup bench: inductor current and output in the 60 us after a release

.param iload=0.01
.param en_start=0 en_end=1 en_at=2u
.param sup_start=1 sup_ramp=1n
.param dip_at=1 dip_edge=1u dip_width=20u dip_level=1.2
.param vout_start=0 ss_start=0 release=2u

.include benches/board.inc
.include cells/cb_bias.spice
.include cells/cb_divider.spice
.include cells/cb_comparator.spice
.include cells/cb_softstart.spice
.include cells/cb_nonoverlap.spice
.include cells/cb_power.spice
.include cells/cb_core.spice
.include cells/cinder_buck.spice

XDUT vdda vddp 0 0 en vref vout sw cinder_buck

* output, ripple node and soft-start as the case leaves them
.ic v(vout)={vout_start} v(sw)={vout_start} v(xdut.xcore.xdivider.a)={vout_start} v(xdut.ss)={ss_start}
.include benches/bias_nodeset.inc

.save v(vout) i(vsensel)
.tran 1n {release+60u}

.meas tran il_high  max i(vsensel) from={release} to={release+60u}
.meas tran il_low   min i(vsensel) from={release} to={release+60u}
.meas tran il_peak_ma param='1e3*max(il_high, -il_low)'
.meas tran vout_at_release find v(vout) at={release}
.meas tran vout_lowest     min v(vout) from={release} to={release+60u}
.meas tran vout_droop_mv param='1e3*(vout_at_release - vout_lowest)'
.meas tran vout_highest_v  max v(vout) from=0 to={release+60u}

.end

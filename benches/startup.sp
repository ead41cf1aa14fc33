* startup bench: inductor current and output in the window after a release
* ----------------------------------------------------------------------------
* startup.sp   start-up, restart and supply-dip cases
* ----------------------------------------------------------------------------

.param iload=0.01
.param en_start=0 en_end=1 en_at=2u
.param sup_start=1 sup_ramp=1n
.param dip_at=1 dip_edge=1u dip_width=20u dip_level=1.2
.param vout_start=0 ss_start=-1 release=2u window=60u
.param en_low_at=1 en_low_width=10u

.include benches/board.inc
.include cells/cb_softstart.spice
.include cells/cb_nonoverlap.spice
.include cells/cb_power.spice
.include cells/cb_core.spice
.include cells/cinder_buck.spice

XDUT vdda vddp 0 0 en vref vout sw cinder_buck

* ------------------------------------------------------------ EN low pulse
* The sink takes exactly the current of the board's 1 kohm, so EN sits at 0 V
* through the pulse and follows the supply outside it.
VENLOW   en_low_wave 0 PWL(0 0 {en_low_at} 0 {en_low_at+10n} 1 {en_low_at+en_low_width} 1
+                          {en_low_at+en_low_width+10n} 0)
BENLOW   en 0 I = 1m * v(en_source) * v(en_low_wave)

* ------------------------------------------------------------ preset
* A negative ss_start leaves SS where a settled hold puts it, at FB.
.ic v(vout)={vout_start} v(sw)={vout_start} v(xdut.xcore.xdivider_a)={vout_start}
.ic v(xdut.ss)={ss_start < 0 ? vout_start/2 : ss_start}
.include benches/bias_nodeset.inc

* SS above FB
BSSFB    ss_above_fb 0 V = v(xdut.ss) - v(xdut.fb)

.save v(vout) i(vsensel) v(xdut.gp) v(ss_above_fb) v(xdut.biasok)
.tran 1n {release+window}

* ------------------------------------------------------------ figures
.meas tran il_high  max i(vsensel) from={release} to={release+window}
.meas tran il_low   min i(vsensel) from={release} to={release+window}
.meas tran il_peak_ma param='1e3*max(il_high, -il_low)'
.meas tran vout_at_release find v(vout) at={release}
.meas tran vout_lowest     min v(vout) from={release} to={release+window}
.meas tran vout_droop_mv param='1e3*(vout_at_release - vout_lowest)'
.meas tran vout_highest_v  max v(vout) from=0 to={release+window}

* first high-side pulse after the release
.meas tran first_pulse      when v(xdut.gp)='vdd/2' fall=1 td={release}
.meas tran first_pulse_us   param='1e6*(first_pulse - release)'

* SS against FB as the last hold ends
.meas tran ss_fb_release    find v(ss_above_fb) when v(xdut.biasok)='vdd/2' rise=last
.meas tran ss_fb_release_mv param='1e3*ss_fb_release'

.end

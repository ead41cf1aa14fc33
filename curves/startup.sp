* startup curves: release from EN into an output at 0 V, 10 mA load
* ----------------------------------------------------------------------------
* startup.sp   start-up from EN to a settled output
* ----------------------------------------------------------------------------

* SS reaches REF about 130 us after the release and the hand-over to REF follows, so 250 us
* leaves a settled final 10 us. The largest step is 1 ns, as in the sign-off benches. A 2 ns step
* ran 15 % faster on the first comparator loads but stopped on its timestep at 50 us with the
* present ones.
.param iload=0.01 release=2u window=250u step=1n
.param en_start=0 en_end=1 en_at={release}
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
.ic v(vout)=0 v(sw)=0 v(xdut.xcore.xdivider_a)=0 v(xdut.ss)=0
.include benches/bias_nodeset.inc

* ------------------------------------------------------------ run
.save v(vout) v(xdut.ss) v(en) i(vsensel)
.tran {step} {release+window}

.control
run
let ss = v(xdut.ss)
let il = i(vsensel)
set wr_singlescale
set wr_vecnames
wrdata waves.dat vout il ss en
.endc

.end

* load_step curves: 5 to 50 mA and back while regulating
* ----------------------------------------------------------------------------
* load_step.sp   output deviation through a 5 to 50 mA load step
* ----------------------------------------------------------------------------

.param iload=0.005 settle=20u hold=40u edge=1u span=40u step=1n saved=10u
.param istep=0.045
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

* ------------------------------------------------------------ load step
* A second load resistor, 1.2 V / 45 mA, sits beside the board's behind VSENSEO. Its conductance
* is scaled by a PWL share that ramps 0 to 1 over the 1 us edge, so the load current moves
* linearly between 5 and 50 mA and still follows VOUT as a resistor does.
VSTEPWAVE step_wave 0 PWL(0 0 {settle} 0 {settle+edge} 1 {settle+hold} 1 {settle+hold+edge} 0)
BSTEP     vload 0 I = v(vload) * v(step_wave) * istep / 1.2

* ------------------------------------------------------------ preset
.ic v(vout)=1.2 v(sw)=1.2 v(xdut.xcore.xdivider_a)=1.2 v(xdut.ss)={vdd-0.5}
.include benches/bias_nodeset.inc

* ------------------------------------------------------------ run
.save v(vout) i(vsenseo)
.tran {step} {settle+hold+span} {saved}

.control
run
let iout = i(vsenseo)
set wr_singlescale
set wr_vecnames
wrdata waves.dat vout iout
.endc

.end

power switch resistance, body conduction and switch node charge
* ----------------------------------------------------------------------------
* switches.sp   on-resistance, dead-time drop and SW charge
* ----------------------------------------------------------------------------

.include header.spice
.include params.inc
.include cells.spice

* ---------------------------------------------------------------- supply
VSUPPLY  supply      0           {vdd}
RSUPPLYP supply      vddp_board  50m
CDECAPP  vddp_board  decap_esr   10u
RDECAPP  decap_esr   0           10m
VPINP    vddp_board  vddp        0

* ---------------------------------------------------------------- gates
* Each gate sits on its own source through 10 ohm, as a last driver stage would hold it.
VGPSRC   gp_source   0           {vdd}
RGP      gp_source   gp          10
VGNSRC   gn_source   0           0
RGN      gn_source   gn          10

XDUT vddp 0 sw gp gn cb_power

* ---------------------------------------------------------------- SW
* ISW draws its current out of SW (negative pushes it in). VSWSRC drives SW for the charge
* step and sits behind 1 Tohm until then, so that it carries no current while ISW is used.
ISW      sw          0           0
VSWSRC   sw_source   0           PWL(0 0 10n 0 110n {vdd})
RSWDRIVE sw_source   sw          1e12

* control-side copies of the run's values
.csparam supply_level = {vdd}
.csparam current = {current}
.csparam current_in = {-current}

.control
* high side on, current drawn from SW
alter vgpsrc dc = 0
alter vgnsrc dc = 0
alter isw dc = $&current
op
let rp_on = (v(vddp) - v(sw)) / current
let vgs_p = v(vddp) - v(gp)
print rp_on vgs_p

* low side on, current pushed into SW
alter vgpsrc dc = $&supply_level
alter vgnsrc dc = $&supply_level
alter isw dc = $&current_in
op
let rn_on = v(sw) / current
let vgs_n = v(gn)
print rn_on vgs_n

* both off, current drawn from SW
alter vgnsrc dc = 0
alter isw dc = $&current
op
let v_dead_low = -v(sw)
print v_dead_low

* both off, current pushed into SW
alter isw dc = $&current_in
op
let v_dead_high = v(sw) - v(vddp)
print v_dead_high

* both off, SW driven from 0 to the supply through 1 ohm
alter isw dc = 0
alter rswdrive = 1
save v(sw) v(vddp) i(vswsrc)
tran 0.1n 200n
let isw_in = -i(vswsrc)
meas tran charge integ isw_in from=0 to=200n
meas tran sw_start find v(sw) at=5n
meas tran sw_end find v(sw) at=200n
meas tran supply_v find v(vddp) at=200n
print charge sw_start sw_end supply_v
.endc

.end

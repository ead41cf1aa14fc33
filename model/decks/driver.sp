non-overlap driver into the power switches and the board inductor
* ----------------------------------------------------------------------------
* driver.sp   dead times, driver delays and drive energy
* ----------------------------------------------------------------------------

.include header.spice
.include params.inc
.include cells.spice

.param iload     = 0.03
.param en_start  = 1      en_end    = 1      en_at     = 1
.param sup_start = 1      sup_ramp  = 1n
.param dip_at    = 1      dip_edge  = 1u     dip_width = 1u     dip_level = 1
.param cmp_at    = 20n

.include benches/board.inc

* ---------------------------------------------------------------- stimulus
* BIASOK rises after t = 0 so that the operating point has both switches off, because with
* either switch on the inductor would short the preset VOUT. It rises inside the first CMP
* pulse and shortens it, so that the inductor current starts near its steady average.
VBIASOK  biasok_source  0  PWL(0 0 70n 0 80n {vdd})
RBIASOK  biasok_source  biasok  1k

* comparator output, 1 ns edges through 1 kohm
VCMP     cmp_source     0  PULSE(0 {vdd} {cmp_at} 1n 1n {duty/fsw - 1n} {1/fsw})
RCMP     cmp_source     cmp  1k

* ---------------------------------------------------------------- driver and switches
* The driver's supply is sensed apart from the switches'.
VDRIVE   vddp  vddp_drive  0

XDRIVER  vddp_drive  0  en  biasok  cmp  gp  gn  cb_nonoverlap
XSWITCH  vddp        0  sw  gp      gn   cb_power

* wire loads between the blocks
XWIREGP      gp      0  cparasitic c=150f
XWIREGN      gn      0  cparasitic c=120f
XWIRESW      sw      0  cparasitic c=200f
XWIRECMP     cmp     0  cparasitic c=30f
XWIREBIASOK  biasok  0  cparasitic c=40f

.ic v(vout)=1.2
.tran 1n 6u

.control
save v(gp) v(gn) v(sw) v(vddp) v(cmp) v(vddp_drive) i(vdrive)
run

let gp = v(gp)
let gn = v(gn)
let sw = v(sw)
let vddp = v(vddp)
let cmp = v(cmp)
let drive_current = i(vdrive)
let drive_supply = v(vddp_drive)
set wr_singlescale
set wr_vecnames
wrdata waves.dat gp gn sw vddp cmp drive_current drive_supply
.endc

.end

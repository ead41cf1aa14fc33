* dead time of cb_nonoverlap driving cb_power into the board inductor
* ----------------------------------------------------------------------------
* nonoverlap.sp   dead time and overlap at the switch node
* ----------------------------------------------------------------------------
* Dead times, overlap and SW extremes come from measure.py, on waves.dat.

.param iload     = 0.03
.param en_start  = 1
.param en_end    = 1
.param en_at     = 1
.param sup_start = 1
.param sup_ramp  = 1n
.param dip_at    = 1
.param dip_edge  = 1u
.param dip_width = 1u
.param dip_level = 1
.param fsw       = 2.1e6
.param duty      = {1.22/vdd}
.param cmp_at    = 20n

.include benches/board.inc
.include cells/cb_nonoverlap.spice
.include cells/cb_power.spice

* BIASOK rises after t = 0 so that the operating point has both switches off, because with
* either switch on the inductor would short the preset VOUT. It rises inside the first CMP
* pulse and shortens it, so that the inductor current starts near its steady average.
VBIASOK  biasok_source  0  PWL(0 0 70n 0 80n {vdd})
RBIASOK  biasok_source  biasok  1k

* comparator output, 1 ns edges through 1 kohm
VCMP  cmp_source  0  PULSE(0 {vdd} {cmp_at} 1n 1n {duty/fsw - 1n} {1/fsw})
RCMP  cmp_source  cmp  1k

* driver supply sensed apart from the switches
VDRIVE  vddp  vddp_drive  0

XDRIVER  vddp_drive  0  en  biasok  cmp  gp  gn  cb_nonoverlap
XSWITCH  vddp        0  sw  gp      gn   cb_power

* wire loads between the blocks
XWIREGP      gp      0  cparasitic  c=150f
XWIREGN      gn      0  cparasitic  c=120f
XWIRESW      sw      0  cparasitic  c=200f
XWIRECMP     cmp     0  cparasitic  c=30f
XWIREBIASOK  biasok  0  cparasitic  c=40f

.ic v(vout)=1.2
.tran 1n 8u

.control
save v(gp) v(gn) v(sw) v(vddp) v(cmp) i(vpinp) i(vdrive)
run

* waves for the measurement script
let gp = v(gp)
let gn = v(gn)
let sw = v(sw)
let vddp = v(vddp)
set wr_singlescale
set wr_vecnames
wrdata waves.dat gp gn sw vddp

* driver and switch supply over whole CMP periods after 2 us
let cmp_level = v(cmp) - vddp / 2
meas tran window_start when cmp_level=0 rise=1 td=2u
meas tran window_end when cmp_level=0 rise=last
meas tran ivddp avg i(vpinp) from=$&window_start to=$&window_end
meas tran idrive avg i(vdrive) from=$&window_start to=$&window_end
let ivddp_ma = ivddp * 1e3
let idrive_ma = idrive * 1e3
print ivddp_ma idrive_ma
.endc

.end

soft-start release and ramp behind the drawn core
* ----------------------------------------------------------------------------
* softstart.sp   BIASOK delay, SS release and ramp, controller current
* ----------------------------------------------------------------------------

.include header.spice
.include params.inc
.include cells.spice

.param iload     = 0.01
.param en_start  = 0      en_end    = 1      en_at     = 1u
.param sup_start = 1      sup_ramp  = 1n
.param dip_at    = 1      dip_edge  = 1u     dip_width = 1u     dip_level = 1

.include benches/board.inc

* ---------------------------------------------------------------- core and soft-start
* VOUT and SW of the core sit at 0 V through 1 ohm, so FB stays at 0 V and no ramp is injected.
VHELD    held_source  0  0
RHELDOUT held_source  vout_held  1
RHELDSW  held_source  sw_held    1

XCORE       vdda 0 en vout_held sw_held vref ss ibss biasok cmp fb  cb_core
XSOFTSTART  vdda 0 en biasok ibss fb ss                             cb_softstart

* ---------------------------------------------------------------- next stages
* CMP drives the non-overlap generator's input inverter and BIASOK its enable gate, both on VDDP.
XMPCMP   cmp_next     cmp     vddp  vddp  sg13_hv_pmos w=4u l=0.5u
XMNCMP   cmp_next     cmp     0     0     sg13_hv_nmos w=2u l=0.6u
XMPOK    biasok_next  biasok  vddp  vddp  sg13_hv_pmos w=2u l=0.5u
XMNOK    biasok_next  biasok  0     0     sg13_hv_nmos w=2u l=0.6u

* wire loads between the blocks
XWIRECMP     cmp     0  cparasitic c=30f
XWIREBIASOK  biasok  0  cparasitic c=40f
XWIRESS      ss      0  cparasitic c=20f
XWIREIBSS    ibss    0  cparasitic c=15f
XWIREFB      fb      0  cparasitic c=30f

.tran 10n 20u

.control
save v(en) v(vdda) v(biasok) v(ss) v(cmp) i(vpina)
run

let en = v(en)
let vdda = v(vdda)
let biasok = v(biasok)
let ss = v(ss)
let cmp = v(cmp)
let vdda_current = i(vpina)
set wr_singlescale
set wr_vecnames
wrdata waves.dat en vdda biasok ss cmp vdda_current
.endc

.end

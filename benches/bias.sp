* bias start-up testbench
* ----------------------------------------------------------------------------
* bias.sp   bias start-up and soft-start ramp
* ----------------------------------------------------------------------------

.param iload     = 0.01
.param en_start  = 0      en_end    = 1      en_at     = 1u
.param sup_start = 1      sup_ramp  = 1n
.param dip_at    = 1      dip_edge  = 1u     dip_width = 20u    dip_level = 1.2

.include benches/board.inc
.include cells/cb_bias.spice
.include cells/cb_softstart.spice

* ------------------------------------------------------------ blocks
VBLOCKS  vdda    vdda_blocks 0
XBIAS    vdda_blocks 0 en ibcmp ibss biasok cb_bias
XSOFT    vdda_blocks 0 en biasok ibss ss cb_softstart

* ------------------------------------------------------------ next-stage loads
XMPCMP   cmp_diode  cmp_diode vdda vdda sg13_hv_pmos w=10u l=2u
VSENSECMP cmp_diode  ibcmp 0
CSSGATE  ss      0 300f
CBIASOK  biasok  0 50f

.control
save v(en) v(vdda) v(supply) v(ss) v(biasok) i(vsensecmp) i(vblocks)

* ------------------------------------------------------------ EN rising, supply up
tran 50n 170u

let iref = i(vsensecmp)/2
let iref_end = -1
meas tran iref_end find iref at=40u
let biasok_end = -1
meas tran biasok_end find v(biasok) at=40u
let vdd_end = -1
meas tran vdd_end find v(supply) at=40u

let t_en = -1
meas tran t_en when v(en)=vdd_end/2 rise=1
let band = abs(iref - iref_end) - 0.1*iref_end
let t_settle = -1
meas tran t_settle when band=0 cross=last from=0 to=40u
if (iref_end > 2.5u) & (iref_end < 10u) & (biasok_end > vdd_end/2) & (t_en > 0) & (t_settle > 0)
  let start_us = (t_settle - t_en)*1e6
  let iref_ua = iref_end*1e6
  print start_us iref_ua
end

let ss_before = -1
meas tran ss_before max v(ss) from=0 to=0.9u
if ss_before > -1
  let ss_before_en_mv = ss_before*1e3
  print ss_before_en_mv
end

let t_ss1 = -1
let t_ss5 = -1
meas tran t_ss1 when v(ss)=0.1 rise=1
meas tran t_ss5 when v(ss)=0.5 rise=1
if (t_ss1 > 0) & (t_ss5 > t_ss1)
  let ss_rate_mv_us = 0.4/(t_ss5 - t_ss1)*1e-3
  print ss_rate_mv_us
end

let supply = -1
meas tran supply avg i(vblocks) from=165u to=170u
if supply > -1
  let bias_supply_ua = supply*1e6
  print bias_supply_ua
end

* ------------------------------------------------------------ supply ramp, EN high
alterparam en_start = 1
alterparam sup_start = 0
alterparam sup_ramp = 10u
reset
tran 50n 41u

let iref = i(vsensecmp)/2
let iref_end = -1
meas tran iref_end find iref at=40u
let biasok_end = -1
meas tran biasok_end find v(biasok) at=40u
let vdd_end = -1
meas tran vdd_end find v(supply) at=40u

let t_vdda = -1
meas tran t_vdda when v(vdda)=2.7 rise=1
let band = abs(iref - iref_end) - 0.1*iref_end
let t_settle = -1
meas tran t_settle when band=0 cross=last from=0 to=40u
if (iref_end > 2.5u) & (iref_end < 10u) & (biasok_end > vdd_end/2) & (t_vdda > 0) & (t_settle > 0)
  let start_us = (t_settle - t_vdda)*1e6
* A bias that has settled before VDDA crosses 2.7 V is given zero.
  if start_us < 0
    let start_us = 0
  end
  let iref_ua = iref_end*1e6
  print start_us iref_ua
end
.endc

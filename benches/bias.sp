* bias start-up testbench
* ----------------------------------------------------------------------------
* bias.sp   bias start-up and soft-start ramp
* ----------------------------------------------------------------------------

.param iload     = 0.01
.param en_start  = 0      en_end    = 1      en_at     = 1u
.param sup_start = 1      sup_ramp  = 1n
.param dip_at    = 1      dip_edge  = 1u     dip_width = 20u    dip_level = 1.2

.include benches/board.inc
.include cells/cb_core.spice

* ------------------------------------------------------------ blocks
* The bias is read in the drawn core through IBSS, its 52 nA copy for the soft-start, which
* charges the soft-start's own capacitor here, so its ramp is the soft-start slope.
VBLOCKS   vdda       vdda_blocks 0
XCORE     vdda_blocks 0 en vout_held sw_held vref ss_held ibss_core biasok cmp fb cb_core
VSENSESS  ibss_core  ibss        0
XCSS1     ibss       0    cap_cmim w=61.5u l=61.5u
XCSS2     ibss       0    cap_cmim w=61.5u l=61.5u

* capacitor held empty while EN is low, as the soft-start holds it
VRESET    reset_source 0  PWL(0 {(1-en_start)*vdd} {en_at} {(1-en_start)*vdd} {en_at+10n} {(1-en_end)*vdd})
RRESET    reset_source reset 1k
XMNRESET  ibss       reset 0 0 sg13_hv_nmos w=1u l=0.6u

* ------------------------------------------------------------ output discharged, SS at its end value
VHELD     held_source 0 0
RHELDOUT  held_source vout_held 1
RHELDSW   held_source sw_held   1
VSSHELD   ss_source  0    {vdd-0.5}
RSSHELD   ss_source  ss_held 100k

* ------------------------------------------------------------ next stages
XMPNEXT   next       cmp  vddp vddp sg13_hv_pmos w=4u l=0.5u
XMNNEXT   next       cmp  0    0    sg13_hv_nmos w=2u l=0.6u
CBIASOK   biasok     0    50f

.control
save v(en) v(vdda) v(supply) v(ibss) v(biasok) i(vsensess) i(vblocks)

* ------------------------------------------------------------ EN rising, supply up
tran 50n 170u

let ibss_current = i(vsensess)
let ibss_end = -1
meas tran ibss_end find ibss_current at=40u
let biasok_end = -1
meas tran biasok_end find v(biasok) at=40u
let vdd_end = -1
meas tran vdd_end find v(supply) at=40u

let t_en = -1
meas tran t_en when v(en)=vdd_end/2 rise=1
let band = abs(ibss_current - ibss_end) - 0.1*ibss_end
let t_settle = -1
meas tran t_settle when band=0 cross=last from=0 to=40u
if (ibss_end > 26n) & (ibss_end < 104n) & (biasok_end > vdd_end/2) & (t_en > 0) & (t_settle > 0)
  let start_us = (t_settle - t_en)*1e6
  let ibss_na = ibss_end*1e9
  print start_us ibss_na
end

let ss_before = -1
meas tran ss_before max v(ibss) from=0 to=0.9u
if ss_before > -1
  let ss_before_en_mv = ss_before*1e3
  print ss_before_en_mv
end

let t_ss1 = -1
let t_ss5 = -1
meas tran t_ss1 when v(ibss)=0.1 rise=1
meas tran t_ss5 when v(ibss)=0.5 rise=1
if (t_ss1 > 0) & (t_ss5 > t_ss1)
  let ss_rate_mv_us = 0.4/(t_ss5 - t_ss1)*1e-3
  print ss_rate_mv_us
end

let supply = -1
meas tran supply avg i(vblocks) from=165u to=170u
if supply > -1
  let core_supply_ua = supply*1e6
  print core_supply_ua
end

* ------------------------------------------------------------ supply ramp, EN high
alterparam en_start = 1
alterparam sup_start = 0
alterparam sup_ramp = 10u
reset
tran 50n 41u

let ibss_current = i(vsensess)
let ibss_end = -1
meas tran ibss_end find ibss_current at=40u
let biasok_end = -1
meas tran biasok_end find v(biasok) at=40u
let vdd_end = -1
meas tran vdd_end find v(supply) at=40u

let t_vdda = -1
meas tran t_vdda when v(vdda)=2.7 rise=1
let band = abs(ibss_current - ibss_end) - 0.1*ibss_end
let t_settle = -1
meas tran t_settle when band=0 cross=last from=0 to=40u
if (ibss_end > 26n) & (ibss_end < 104n) & (biasok_end > vdd_end/2) & (t_vdda > 0) & (t_settle > 0)
  let start_us = (t_settle - t_vdda)*1e6
* A bias that has settled before VDDA crosses 2.7 V is given zero.
  if start_us < 0
    let start_us = 0
  end
  let ibss_na = ibss_end*1e9
  print start_us ibss_na
end
.endc

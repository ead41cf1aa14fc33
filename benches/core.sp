* trip points of the core alone at VOUT
* ----------------------------------------------------------------------------
* core.sp   core trip points, VOUT swept with SW held at VOUT
* ----------------------------------------------------------------------------

.param low  = 1.12     high = 1.28
.param ramp = 320u     start = 10u

* ---- supply, reference and enable -------------------------------------------------
VSUPPLY  supply      0            {vdd}
RSUPPLYA supply      vdda_board   10
CDECAPA  vdda_board  0            100n
VPINA    vdda_board  vdda         0

VREFSRC  ref_source  0            0.6
RREF     ref_source  vref         10k

VENWAVE  en_source   0            PWL(0 0 1u 0 1.01u {vdd})
REN      en_source   en           1k

* SS parked at its end value, so the comparator sees REF
VSS      ss_source   0            {vdd-0.5}
RSS      ss_source   ss           100k

* ---- VOUT triangle, SW on the same source ---------------------------------------
* At 0.5 mV/us the injection high-pass (Cc into the divider's 300 kohm) moves each trip point
* by about 1.2 mV at VOUT, inward on both edges.
VOUTSRC  vout_source 0 PWL(0 {low} {start} {low} {start+ramp} {high} {start+2*ramp} {low})
ROUT     vout_source vout         1
RSW      vout_source sw           1

XDUT vdda 0 en vout sw vref ss ibss biasok cmp fb cb_core

* ---- next stages -----------------------------------------------------------------
XCSS     ibss        0            cap_cmim w=58u l=58u
CBIASOK  biasok      0            50f
CFB      fb          0            30f
XMPNEXT  next        cmp          vdda vdda sg13_hv_pmos w=4u l=0.5u
XMNNEXT  next        cmp          0    0    sg13_hv_nmos w=2u l=0.6u

.save v(vout) v(cmp)
.tran 20n {start+2*ramp}

* CMP falls as VOUT rises through the upper trip point and rises on the way down
.meas tran trip_upper_v find v(vout) when v(cmp)={vdd/2} fall=1 from={start}      to={start+ramp}
.meas tran trip_lower_v find v(vout) when v(cmp)={vdd/2} rise=1 from={start+ramp} to={start+2*ramp}
.meas tran midpoint_v   param='(trip_upper_v + trip_lower_v) / 2'
.meas tran window_mv    param='1000 * (trip_upper_v - trip_lower_v)'

.end

cb_comparator window, centre and delay in the drawn core
* ----------------------------------------------------------------------------
* comparator.sp   comparator window, delay and core supply current
* ----------------------------------------------------------------------------

.param iload     = 10m
.param en_start  = 1      en_end    = 1      en_at     = 1
.param sup_start = 1      sup_ramp  = 1n
.param dip_at    = 1      dip_edge  = 1n     dip_width = 1n     dip_level = 1
.param span      = 40m
.param low_cm    = 0.1

.include cells/cb_core.spice
.include benches/board.inc

* ---- device under test --------------------------------------------------------
* The comparator is driven through the core's FB port, which overrides the divider's
* 300 kohm. VOUT and SW sit on one source, so the injection network carries no ramp.
VCMPSUPPLY vdda     vdda_core 0
XDUT       vdda_core 0 en vout_held sw_held vref ss ibss biasok cmp fb cb_core
VHELD      held_source 0 1.2
RHELDOUT   held_source vout_held 1
RHELDSW    held_source sw_held   1

* ---- next stages ------------------------------------------------------------------
XCSS      ibss    0    cap_cmim w=58u l=58u
CBIASOK   biasok  0    50f
XMPNEXT   next    cmp  vddp vddp sg13_hv_pmos w=4u l=0.5u
XMNNEXT   next    cmp  0    0    sg13_hv_nmos w=2u l=0.6u

* The beta multiplier also has a state with no current, so its nodes are
* steered to the running point of the typical corner.
.nodeset v(xdut.xbias_pbias)=2.37        v(xdut.xbias_nbias)=0.81
.nodeset v(xdut.xbias_degeneration)=0.11 v(xdut.xbias_sense)=3.18

* SS input parked at its end value, the soft-start's own ramp is left unused.
* It steps down to low_cm for the last triangle, so FB is then compared with SS.
VSS   ss_source 0 PWL(0 {vdd-0.5} 45.4u {vdd-0.5} 45.6u {low_cm})
RSS   ss_source ss 100k

* ---- FB stimulus ----------------------------------------------------------------
* A slow triangle at 5 mV/us gives the static trip points. The delay ramps run
* at 50 mV/us and 1 V/us from 100 mV below REF to 100 mV above, so the slope
* is still constant when CMP switches. The last triangle runs around SS at
* 10 mV/us.
.param low = {0.6-span}   high = {0.6+span}
VFB   fb_source 0 PWL(
+ 0        {low}
+ 1u       {low}
+ 17u      {high}
+ 33u      {low}
+ 34u      0.5
+ 38u      0.7
+ 39u      0.7
+ 43u      0.5
+ 44u      0.5
+ 44.2u    0.7
+ 44.7u    0.7
+ 44.9u    0.5
+ 45.4u    0.5
+ 45.6u    {low_cm-span}
+ 46.5u    {low_cm-span}
+ 54.5u    {low_cm+span}
+ 62.5u    {low_cm-span} )
* 1 kohm into Cc (8 pF) lags FB by 8 ns, and each delay is taken at FB itself.
RFB   fb_source fb 1k

.control
save v(fb) v(cmp) v(vdda) v(vref) i(vcmpsupply)
* A 2 ns largest step read the delay up to 0.8 ns short at the slow ramp.
tran 2n 62.5u 0 0.5n

* A failed meas leaves its vector untouched, so every one starts at -1 and
* a figure is printed only when all of its inputs were found.
let vdda_mean = -1
let ref_mean  = -1
let t_upper   = -1
let t_lower   = -1
let fb_fall_slow  = -1
let cmp_fall_slow = -1
let fb_rise_slow  = -1
let cmp_rise_slow = -1
let fb_fall_fast  = -1
let cmp_fall_fast = -1
let fb_rise_fast  = -1
let cmp_rise_fast = -1
let iq_high = -1
let iq_low  = -1
let t_upper_low = -1
let t_lower_low = -1

* ---- static trip points ---------------------------------------------------------
meas tran vdda_mean avg v(vdda) from=0.5u to=1u
meas tran ref_mean  avg v(vref) from=0.5u to=1u
let half = vdda_mean / 2
meas tran t_upper when v(cmp)=$&half fall=1 from=1u  to=17u
meas tran t_lower when v(cmp)=$&half rise=1 from=17u to=33u
if t_upper > 0 and t_lower > 0
  meas tran trip_upper find v(fb) at=$&t_upper
  meas tran trip_lower find v(fb) at=$&t_lower
  let window_mv = 1000 * (trip_upper - trip_lower)
  let centre_mv = 1000 * ((trip_upper + trip_lower) / 2 - ref_mean)
  echo "trip_upper_v = $&trip_upper"
  echo "trip_lower_v = $&trip_lower"
  echo "window_mv = $&window_mv"
  echo "centre_mv = $&centre_mv"

* ---- delays -----------------------------------------------------------------------
  meas tran fb_fall_slow  when v(fb)=$&trip_upper  rise=1 from=34u    to=38u
  meas tran cmp_fall_slow when v(cmp)=$&half       fall=1 from=34u    to=39u
  meas tran fb_rise_slow  when v(fb)=$&trip_lower  fall=1 from=39u    to=43u
  meas tran cmp_rise_slow when v(cmp)=$&half       rise=1 from=39u    to=44u
  meas tran fb_fall_fast  when v(fb)=$&trip_upper  rise=1 from=44u    to=44.2u
  meas tran cmp_fall_fast when v(cmp)=$&half       fall=1 from=44u    to=44.7u
  meas tran fb_rise_fast  when v(fb)=$&trip_lower  fall=1 from=44.7u  to=44.9u
  meas tran cmp_rise_fast when v(cmp)=$&half       rise=1 from=44.7u  to=45.4u
  let found = 0
  let delay_ns = 0
  if fb_fall_slow > 0 and cmp_fall_slow > 0
    let delay_fall_slow_ns = 1e9 * (cmp_fall_slow - fb_fall_slow)
    echo "delay_fall_slow_ns = $&delay_fall_slow_ns"
    let found = found + 1
    if delay_fall_slow_ns > delay_ns
      let delay_ns = delay_fall_slow_ns
    end
  end
  if fb_rise_slow > 0 and cmp_rise_slow > 0
    let delay_rise_slow_ns = 1e9 * (cmp_rise_slow - fb_rise_slow)
    echo "delay_rise_slow_ns = $&delay_rise_slow_ns"
    let found = found + 1
    if delay_rise_slow_ns > delay_ns
      let delay_ns = delay_rise_slow_ns
    end
  end
  if fb_fall_fast > 0 and cmp_fall_fast > 0
    let delay_fall_fast_ns = 1e9 * (cmp_fall_fast - fb_fall_fast)
    echo "delay_fall_fast_ns = $&delay_fall_fast_ns"
    let found = found + 1
    if delay_fall_fast_ns > delay_ns
      let delay_ns = delay_fall_fast_ns
    end
  end
  if fb_rise_fast > 0 and cmp_rise_fast > 0
    let delay_rise_fast_ns = 1e9 * (cmp_rise_fast - fb_rise_fast)
    echo "delay_rise_fast_ns = $&delay_rise_fast_ns"
    let found = found + 1
    if delay_rise_fast_ns > delay_ns
      let delay_ns = delay_rise_fast_ns
    end
  end
  if found = 4
    echo "delay_ns = $&delay_ns"
  end
end

* ---- low common mode ------------------------------------------------------------
meas tran t_upper_low when v(cmp)=$&half fall=1 from=46.5u to=54.5u
meas tran t_lower_low when v(cmp)=$&half rise=1 from=54.5u to=62.5u
if t_upper_low > 0 and t_lower_low > 0
  meas tran trip_upper_low find v(fb) at=$&t_upper_low
  meas tran trip_lower_low find v(fb) at=$&t_lower_low
  let window_low_cm_mv = 1000 * (trip_upper_low - trip_lower_low)
  echo "window_low_cm_mv = $&window_low_cm_mv"
end

* ---- core supply current ----------------------------------------------------------
meas tran iq_high avg i(vcmpsupply) from=0.5u  to=1u
meas tran iq_low  avg i(vcmpsupply) from=44.4u to=44.7u
if iq_high > 0 and iq_low > 0
  let iq_high_ua = 1e6 * iq_high
  let iq_low_ua  = 1e6 * iq_low
  let iq_ua = iq_high_ua
  if iq_low_ua > iq_ua
    let iq_ua = iq_low_ua
  end
  echo "iq_high_ua = $&iq_high_ua"
  echo "iq_low_ua = $&iq_low_ua"
  echo "iq_ua = $&iq_ua"
end
.endc

.end

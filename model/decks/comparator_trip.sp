comparator trip points, hand-over and delays of the drawn core
* ----------------------------------------------------------------------------
* comparator_trip.sp   comparator trip points, hand-over and delays
* ----------------------------------------------------------------------------

.include header.spice
.include params.inc
.include cells.spice

* The slow triangles let the timestep grow to its limit, and at 20 ns the delays came
* out up to half short. A 10 ns limit and trtol 1 held them within 0.1 ns of a 2 ns run, but
* stopped on the timestep at a latch flip on the redrawn core, so the limit is 2 ns.
.option trtol=1

* ---- supply, reference and enable --------------------------------------------
VSUPPLY   supply       0            {vdd}
RSUPPLYA  supply       vdda         10
CDECAPA   vdda         0            100n

VREFSRC   ref_source   0            {ref}
RREF      ref_source   vref         10k

* EN rises once the operating point is found with every block off, so the run
* does not depend on the beta multiplier's nodeset.
VEN       en_source    0            PWL(0 0 {en_at} 0 {en_at+10n} {vdd})
REN       en_source    en           1k

* SS parked at its end value, then set to REF for the hand-over triangle
VSS       ss_source    0            PWL(0 {vdd-0.5} {t_ss_step} {vdd-0.5} {t_ss_step+10n} {ref})
RSS       ss_source    ss           100k

* ---- device under test --------------------------------------------------------
* FB is driven at the core's port through 1 kohm, which overrides the divider's
* 300 kohm. VOUT and SW sit on one source, so the injection network adds no ramp.
XDUT      vdda 0 en vout sw vref ss ibss biasok cmp fb cb_core

VHELD     held_source  0            1.2
RHELDOUT  held_source  vout         1
RHELDSW   held_source  sw           1

* ---- next stages --------------------------------------------------------------
XCSS1     ibss         0            cap_cmim w=61.5u l=61.5u
XCSS2     ibss         0            cap_cmim w=61.5u l=61.5u
CBIASOK   biasok       0            50f
XMPNEXT   next         cmp          vdda vdda sg13_hv_pmos w=4u l=0.5u
XMNNEXT   next         cmp          0    0    sg13_hv_nmos w=2u l=0.6u

* ---- FB stimulus --------------------------------------------------------------
* A slow triangle with SS parked, the two delay ramps at their own slopes, then
* a slow triangle with SS at REF. Every breakpoint comes from params.inc.
VFB       fb_source    0            PWL(
+ 0                     {park_low}
+ {t_wake}              {park_low}
+ {t_park_top}          {park_high}
+ {t_park_end}          {park_low}
+ {t_park_end+edge}     {ramp_low}
+ {t_ramp_start}        {ramp_low}
+ {t_rise_end}          {ramp_high}
+ {t_fall_start}        {ramp_high}
+ {t_fall_end}          {ramp_low}
+ {t_ss_step}           {ramp_low}
+ {t_ss_step+edge}      {hand_low}
+ {t_hand_start}        {hand_low}
+ {t_hand_top}          {hand_high}
+ {t_hand_end}          {hand_low} )
RFB       fb_source    fb           1k

.csparam t_wake       = {t_wake}
.csparam t_park_top   = {t_park_top}
.csparam t_park_end   = {t_park_end}
.csparam t_ramp_start = {t_ramp_start}
.csparam t_rise_end   = {t_rise_end}
.csparam t_fall_start = {t_fall_start}
.csparam t_fall_end   = {t_fall_end}
.csparam t_ss_step    = {t_ss_step}
.csparam t_hand_start = {t_hand_start}
.csparam t_hand_top   = {t_hand_top}
.csparam t_hand_end   = {t_hand_end}

.control
save v(fb) v(cmp) v(vdda) v(vref)
tran 2n $&t_hand_end

* A failed meas keeps its old value, so every one starts at -1 and a figure
* is printed only when all of its inputs were found in this run.
let vdda_mean       = -1
let ref_pin         = -1
let t_upper         = -1
let t_lower         = -1
let t_hand_upper    = -1
let t_hand_lower    = -1
let fb_cross_off    = -1
let cmp_fall        = -1
let fb_cross_on     = -1
let cmp_rise        = -1
let trip_upper      = -1
let trip_lower      = -1
let hand_upper      = -1
let hand_lower      = -1

* ---- supply and reference -----------------------------------------------------
meas tran vdda_mean avg v(vdda) from=$&t_wake to=$&t_park_end
meas tran ref_pin   avg v(vref) from=$&t_wake to=$&t_park_end
if vdda_mean > 0 and ref_pin > 0
  let half = vdda_mean / 2
  let vdda_pin = vdda_mean
  print vdda_pin
  print ref_pin

* ---- trip points, SS parked ---------------------------------------------------
  meas tran t_upper when v(cmp)=$&half fall=1 from=$&t_wake     to=$&t_park_top
  meas tran t_lower when v(cmp)=$&half rise=1 from=$&t_park_top to=$&t_park_end
  if t_upper > 0 and t_lower > 0
    meas tran trip_upper find v(fb) at=$&t_upper
    meas tran trip_lower find v(fb) at=$&t_lower
  end
  if trip_upper > 0 and trip_lower > 0
    print trip_upper
    print trip_lower

* ---- delays -------------------------------------------------------------------
    meas tran fb_cross_off when v(fb)=$&trip_upper rise=1 from=$&t_ramp_start to=$&t_rise_end
    meas tran cmp_fall     when v(cmp)=$&half      fall=1 from=$&t_ramp_start to=$&t_fall_start
    meas tran fb_cross_on  when v(fb)=$&trip_lower fall=1 from=$&t_fall_start to=$&t_fall_end
    meas tran cmp_rise     when v(cmp)=$&half      rise=1 from=$&t_fall_start to=$&t_ss_step
    if fb_cross_off > 0 and cmp_fall > 0
      print fb_cross_off
      print cmp_fall
    end
    if fb_cross_on > 0 and cmp_rise > 0
      print fb_cross_on
      print cmp_rise
    end
  end

* ---- trip points, SS at REF ---------------------------------------------------
  meas tran t_hand_upper when v(cmp)=$&half fall=1 from=$&t_hand_start to=$&t_hand_top
  meas tran t_hand_lower when v(cmp)=$&half rise=1 from=$&t_hand_top   to=$&t_hand_end
  if t_hand_upper > 0 and t_hand_lower > 0
    meas tran hand_upper find v(fb) at=$&t_hand_upper
    meas tran hand_lower find v(fb) at=$&t_hand_lower
  end
  if hand_upper > 0 and hand_lower > 0
    print hand_upper
    print hand_lower
  end
end
.endc

.end
